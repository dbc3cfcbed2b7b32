# tinyreadpath build and tests
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bitcell rowload precharge write_driver colmux dummy_pair cdu trim_dac sa_latch
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := benches/access.sp benches/checkerboard.sp benches/current.sp

.PHONY: all netlists generated test test-tcl signoff read plots clean
all: netlists logic generated layout

include mk/logic.mk
include mk/layout.mk

netlists: $(NETLISTS)

# xschem needs its user folder, and a memory undo buffer when several start at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# generated sources are committed; these rules keep them in step with their generators
generated: spice/array.spice $(BENCHES) xschem/cdu.sch xschem/trim_dac.sch

xschem/cdu.sch: xschem/cdu.tcl xschem/cdu_sizes.tcl scripts/gen_schematic.tcl
	tclsh scripts/gen_schematic.tcl $< $@

xschem/trim_dac.sch: xschem/trim_dac.tcl scripts/gen_schematic.tcl
	tclsh scripts/gen_schematic.tcl $< $@

spice/array.spice: scripts/gen_array.tcl
	tclsh $<

$(BENCHES) &: scripts/gen_benches.tcl
	tclsh $<

test: all test-tcl signoff

test-tcl: test-logic test-layout
	tclsh tests/measure.test
	tclsh tests/trim.test

signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# a read at the typical corner
read: all
	signoff sim signoff/tinyreadpath.toml access --corner tt

# the datasheet's read plot, from the run that make read leaves
READ_RUN := build/signoff/tinyreadpath.sim.access/spec/access/tt_temp_0
plots:
	@test -s $(READ_RUN)/access.txt || { echo "no access run in $(READ_RUN): run make read first"; exit 1; }
	gnuplot -e "data='$(READ_RUN)/access.txt'; out='doc/plots/read_tt.png'" doc/plots/read.gp

clean:
	rm -rf build
