# colctl: synthesis to sg13g2 cells and its transistor netlist
STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIB   := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELLS := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice

# The input latches open on CLK low, and dllrq takes CLK straight at GATE_N.
# dlhq would need an inverter on its gate, which delays the latch closing
# behind the rising edge.
LOGIC_YOSYS := read_liberty -lib $(LOGIC_LIB); \
	read_slang rtl/colctl.sv; \
	hierarchy -check -top colctl; \
	synth -top colctl -flatten; \
	dfflibmap -dont_use sg13g2_dlhq_1 -liberty $(LOGIC_LIB); \
	abc -liberty $(LOGIC_LIB); \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	opt_clean; \
	check -assert; \
	stat -liberty $(LOGIC_LIB); \
	write_verilog -noattr -noexpr build/logic/colctl.v

.PHONY: logic test-logic
logic: build/logic/colctl.spice

# abc hangs when TMPDIR is a long path
build/logic/colctl.v: rtl/colctl.sv mk/logic.mk
	@mkdir -p $(@D)
	rm -f $@
	TMPDIR=/tmp yosys -q -l build/logic/colctl.log -p '$(LOGIC_YOSYS)'

build/logic/colctl.spice: build/logic/colctl.v scripts/v2spice.tcl
	tclsh scripts/v2spice.tcl $< $(LOGIC_CELLS) $@

test-logic:
	tclsh tests/v2spice.test
