# tinyreadpath build and tests
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bitcell rowload precharge write_driver colmux dummy_pair cdu trim_dac sa_latch
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := benches/access.sp benches/checkerboard.sp benches/current.sp benches/solid_read.sp \
	benches/model_read.sp benches/selftrim.sp

.PHONY: all netlists generated test test-tcl headroom trim-precise crossings solid-read signoff read plots clean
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

test: all test-tcl headroom signoff

# Saturation margin of the CDU and DAC devices on the schematic netlists. The
# headroom bench reads each device's operating point by name, and an extracted
# cell's devices are renumbered, so signoff run can't measure it on the drawn
# leaves (signoff/pending); this target stands in. A missed margin is printed;
# a corner that gives no figure fails.
CORNERS := tt ss_cold ff_hot sf_hot fs_cold
headroom: all
	@rm -rf build/headroom; mkdir -p build/headroom
	-signoff sim signoff/tinyreadpath.toml headroom --schematic --out build/headroom/sim -j 8 > build/headroom/run.log 2>&1
	@for corner in $(CORNERS); do \
		grep -q "^headroom $$corner: sat_margin_mv=" build/headroom/run.log \
			|| { cat build/headroom/run.log; echo "headroom: no figure at $$corner"; exit 1; }; \
	done
	@! grep -q "not measured\|gave no value" build/headroom/run.log \
		|| { cat build/headroom/run.log; echo "headroom: a run gave no figure"; exit 1; }
	@grep "^headroom \|^row " build/headroom/run.log

test-tcl: test-logic test-layout
	tclsh tests/measure.test
	tclsh tests/trim.test
	tclsh tests/selftrim.test

signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the 40-sample trim run at the project's reltol 1e-4 and a 25 ps step, outside
# CI (about 110 CPU-minutes); CI runs it at reltol 1e-3 (doc/ci_time.rst)
trim-precise: all
	TRIM_PRECISE=1 signoff sim signoff/tinyreadpath.toml trim --corner tt --out build/trim_precise -j $(or $(JOBS),8)

# recorded sweeps outside CI (sweeps/sweeps.toml); a missed row is printed and
# recorded in doc/sweeps.rst, so these targets go on past it
CROSSINGS := ss_cold_bcs ff_hot_wcs ff_hot_lowv
crossings: all
	@mkdir -p build/sweeps
	-for corner in $(CROSSINGS); do \
		signoff sim sweeps/sweeps.toml rin stability startup --corner $$corner \
			--out build/sweeps/$$corner -j 3 2>&1 | tee build/sweeps/$$corner.log; \
	done

solid-read: all
	@mkdir -p build/sweeps
	-for corner in tt ss_cold; do \
		signoff sim sweeps/sweeps.toml solid_read --corner $$corner \
			--out build/sweeps/solid_$$corner -j 2 2>&1 | tee build/sweeps/solid_$$corner.log; \
	done

# a read at the typical corner
# (signoff sim exits 1 when a row such as precharge_error is missed; the
# waveforms are still what make plots needs)
read: all
	-signoff sim signoff/tinyreadpath.toml access --corner tt
	@test -s $(READ_RUN)/access.txt || { echo "the access run left no waveforms in $(READ_RUN)"; exit 1; }

# the datasheet's read plot, from the run that make read leaves
READ_RUN := build/signoff/tinyreadpath.sim.access/spec/access/tt_temp_0
plots:
	@test -s $(READ_RUN)/access.txt || { echo "no access run in $(READ_RUN): run make read first"; exit 1; }
	gnuplot -e "data='$(READ_RUN)/access.txt'; out='doc/plots/read_tt.png'" doc/plots/read.gp

clean:
	rm -rf build
