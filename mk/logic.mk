# colctl and trim_ctrl: synthesis to sg13g2 cells and their transistor netlists
STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIB   := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELLS := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice
LOGIC_MODULES := colctl trim_ctrl

# The input latches of colctl open on CLK low, and dllrq takes CLK straight at
# GATE_N. dlhq would need an inverter on its gate, which delays the latch
# closing behind the rising edge.
# $(1) module, $(2) checks of the mapped netlist
logic_yosys = read_liberty -lib $(LOGIC_LIB); \
	read_slang rtl/$(1).sv; \
	hierarchy -check -top $(1); \
	synth -top $(1) -flatten; \
	dfflibmap -dont_use sg13g2_dlhq_1 -liberty $(LOGIC_LIB); \
	abc -liberty $(LOGIC_LIB); \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	opt_clean; \
	check -assert; \
	$(2) \
	stat -liberty $(LOGIC_LIB); \
	write_verilog -noattr -noexpr build/logic/$(1).v

# trim_ctrl: kit reset flops only, each reset by RST_N, no latch and nothing
# left unmapped
TRIM_CTRL_CHECKS := select -assert-min 1 t:sg13g2_dfrbp*; \
	select -assert-none t:sg13g2_*df* t:sg13g2_dfrbp* %d; \
	select -assert-none t:sg13g2_dfrbp* w:RST_N %co1:+[RESET_B] %d; \
	select -assert-none t:sg13g2_dl* t:$$_*;

.PHONY: logic test-logic
logic: $(LOGIC_MODULES:%=build/logic/%.spice)

# abc hangs when TMPDIR is a long path
build/logic/colctl.v: rtl/colctl.sv mk/logic.mk
	@mkdir -p $(@D)
	rm -f $@
	TMPDIR=/tmp yosys -q -l build/logic/colctl.log -p '$(call logic_yosys,colctl,)'

build/logic/trim_ctrl.v: rtl/trim_ctrl.sv mk/logic.mk
	@mkdir -p $(@D)
	rm -f $@
	TMPDIR=/tmp yosys -q -l build/logic/trim_ctrl.log -p '$(call logic_yosys,trim_ctrl,$(TRIM_CTRL_CHECKS))'

build/logic/%.spice: build/logic/%.v scripts/v2spice.tcl
	tclsh scripts/v2spice.tcl $< $(LOGIC_CELLS) $@

test-logic:
	tclsh tests/v2spice.test
	tclsh tests/logic_bench.test
