# tinyreadpath build and tests
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bitcell rowload precharge write_driver colmux dummy_pair cdu trim_dac sa_latch
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := benches/access.sp benches/op_point.sp benches/checkerboard.sp benches/current.sp benches/solid_read.sp \
	benches/model_read.sp benches/selftrim.sp

.PHONY: all netlists generated test test-tcl headroom trim-precise crossings solid-read signoff read plots model-records setup-hold guesses clean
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
	tclsh tests/model.test
	tclsh tests/flow.test
	tclsh tests/setup_hold.test
	tclsh tests/plots.test
	tclsh tests/selftrim.test
	tclsh tests/guesses.test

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

# Records of the column model outside CI (doc/model.rst): trim code against
# offset and access time against cell current, with the parameters of a model
# bench run at tt
model-records: all
	@rm -rf build/model_records; mkdir -p build/model_records
	-signoff sim signoff/tinyreadpath.toml model --corner tt --out build/model_records/sim -j 1
	tclsh scripts/model_records.tcl build/model_records/sim/spec/model/tt build/model_records

# Starting guesses of the whole-circuit benches (benches/op_guesses.spice,
# committed) from the op_point deck at 1.2 V and 1.08 V. Run it after a
# change that moves the operating point; stale guesses still converge, only
# slower.
GUESS_RUNS := build/guesses
guesses: all
	@rm -rf $(GUESS_RUNS)
	signoff sim signoff/tinyreadpath.toml op_point --corner tt --out $(GUESS_RUNS)/tt
	signoff sim signoff/tinyreadpath.toml op_point --corner fs_cold --out $(GUESS_RUNS)/fs_cold
	tclsh scripts/gen_guesses.tcl $(GUESS_RUNS)/tt/spec/op_point/tt/op_point.raw \
		$(GUESS_RUNS)/fs_cold/spec/op_point/fs_cold/op_point.raw

# a read at the typical corner
# (signoff sim exits 1 when a row such as precharge_error is missed; the
# waveforms are still there for make plot-read READ_RUN=$(READ_SIM))
READ_SIM := build/signoff/tinyreadpath.sim.access/spec/access/tt_temp_0
read: all
	-signoff sim signoff/tinyreadpath.toml access --corner tt
	@test -s $(READ_SIM)/access.txt || { echo "the access run left no waveforms in $(READ_SIM)"; exit 1; }

# Datasheet plots, from the run folders that signoff run leaves (make test).
# Each folder can be given on its own, for runs of signoff sim --out DIR:
#   make plot-rin RIN_RUN=DIR/spec/rin/tt PLOT_RUN='signoff sim ... --out DIR, commit X'
# PLOT_RUN names the run in every title. Its commit is the checkout's when
# the plots are drawn, so draw them in the checkout that ran the benches.
RUNS           := build/signoff/tinyreadpath/spec
READ_RUN       := $(RUNS)/access/tt_temp_0
RIN_RUN        := $(RUNS)/rin/tt
LOOP_RUN       := $(RUNS)/stability/tt
TRIM_RUNS      := $(RUNS)/trim
TRIM_SAMPLES   := 40
ACCESS_RUNS    := $(RUNS)/access
ACCESS_CORNERS := $(CORNERS)
ACCESS_TEMPS   := 0 100
PLOT_RUN       := signoff run signoff/tinyreadpath.toml, commit $(shell git describe --always --dirty)
PLOT_DIR       := build/plots

# gnuplot SCRIPT PNG SETTINGS draws into $(PLOT_DIR) first, so a failed
# plot leaves the committed PNG as it was (gnuplot doubles a quote in '')
plot = gnuplot -e "$(3); out='$(PLOT_DIR)/$(2)'; run='$(subst ','',$(PLOT_RUN))'" doc/plots/$(1) && mv $(PLOT_DIR)/$(2) doc/plots/$(2)

.PHONY: plot-read plot-rin plot-loop plot-offset plot-access
plots: plot-read plot-rin plot-loop plot-offset plot-access

plot-read:
	@test -s $(READ_RUN)/access.txt || { echo "no access waveforms in $(READ_RUN)"; exit 1; }
	@mkdir -p $(PLOT_DIR)
	note=$$(tclsh scripts/plots.tcl netlist $(READ_RUN)) && \
		$(call plot,read.gp,read_tt.png,data='$(READ_RUN)/access.txt'; note='$$note')

plot-rin:
	note=$$(tclsh scripts/plots.tcl rin $(RIN_RUN) $(PLOT_DIR)/rin_tt.txt) && \
		$(call plot,rin.gp,rin_tt.png,data='$(PLOT_DIR)/rin_tt.txt'; note='$$note')

plot-loop:
	note=$$(tclsh scripts/plots.tcl loop $(LOOP_RUN) $(PLOT_DIR)/loop_tt.txt $(PLOT_DIR)/loop_tt_marks.txt) && \
		$(call plot,loop.gp,rgc_loop_tt.png,data='$(PLOT_DIR)/loop_tt.txt'; marks='$(PLOT_DIR)/loop_tt_marks.txt'; note='$$note')

plot-offset:
	note=$$(tclsh scripts/plots.tcl offset $(TRIM_RUNS) $(TRIM_SAMPLES) $(PLOT_DIR)/offset_tt.txt) && \
		$(call plot,offset.gp,offset_hist.png,data='$(PLOT_DIR)/offset_tt.txt'; note='$$note')

plot-access:
	note=$$(tclsh scripts/plots.tcl access $(ACCESS_RUNS) "$(ACCESS_CORNERS)" "$(ACCESS_TEMPS)" $(PLOT_DIR)/access_corners.txt) && \
		$(call plot,access.gp,access_corners.png,data='$(PLOT_DIR)/access_corners.txt'; note='$$note')

clean:
	rm -rf build

# Setup and hold of colctl's inputs on its transistors, outside CI (about 5
# CPU-minutes a corner); the tables and CPU times go into doc/setup_hold.rst,
# failed runs included, and a failed run then fails the target
SETUP_HOLD_CORNERS := ss_cold ff_hot tt
setup-hold: all
	@rm -rf build/setup_hold; mkdir -p build/setup_hold
	@for corner in $(SETUP_HOLD_CORNERS); do \
		echo "setup-hold: $$corner"; \
		bash -c 'TIMEFORMAT="cpu %U user %S system %R wall"; \
			time signoff sim signoff/tinyreadpath.toml setup_hold --corner $$0 --out build/setup_hold/$$0 -j 1; \
			echo "exit $$?"' $$corner > build/setup_hold/$$corner.log 2>&1; \
		tail -n 3 build/setup_hold/$$corner.log; \
	done
	tclsh scripts/setup_hold_record.tcl build/setup_hold doc/setup_hold.rst $(SETUP_HOLD_CORNERS)
