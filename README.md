tinyreadpath
============

tinyreadpath is the current-mode column read path of an L1 data cache, a hard
macro in IHP SG13G2 built from sg13_lv devices. The selected bitlines never
develop a differential. A current differencing unit (CDU) holds both of them
near 0.95 V with flipped voltage followers (FVF) whose loop is improved by a
regulated cascode (RGC), takes the cell's read current instead, and integrates
the difference of the two bitline currents with opposite signs on a pair of
high-impedance nodes Z and ZB. A StrongARM latch compares Z with ZB at one
fixed strobe delay after the clock edge. A differential 4-bit current DAC,
in which each bit sends its current to Z or to ZB from a pair of equal
units, cancels the offset of the CDU and the latch, with a code found in
test mode and blown into fuses.

This version holds one column group at transistor level: four columns of
sixteen 6T cells, with the other 112 rows of each bitline lumped into a load
cell, the sense core, and the column control logic synthesised to kit
standard cells. The four leaves of the sense amplifier (colmux, cdu,
trim_dac, sa_latch) are drawn by script (doc/layout.rst), signed off on
their own in signoff/sense_amp.toml, and simulated as extracted
(capacitance only) in every whole-circuit bench of
signoff/tinyreadpath.toml. The array, precharge, write drivers and dummy
pair are schematics with estimated wire loads.

Block diagram
-------------

```
 WL[15:0] ─────────► bitcell x64 (4 columns x 16 rows) ── rowload x4 (112 rows each)
                         │ BL[c], BLB[c]
 PRE_N ──► precharge x4 ◄── VPRE (from the CDU)      WSEL[c], DINQ ──► write_driver x4
                         │
 SEL_N[3:0], TSEL_N ──► colmux, 4:1 PMOS, fifth pair from dummy_pair (replica bitlines)
                         │ DL, DLB
             ┌──────── cdu: FVF + RGC inputs P (DL) and N (DLB) ───────────────┐
 IBIAS ────► │ bias, VCL reference, VPRE replica, VZREF buffer, Z/ZB reset      │
             └───────────┬─────────────────────────────────────┬───────────────┘
                         Z ◄──── trim_dac (4 bit + HALF) ──────► ZB
                         └──────► sa_latch (StrongARM + SR) ◄──┘ ◄── SAEI
                                          │
                                        DOUT
 CLK, COL[1:0], WE, TM, DIN, SAE ──► colctl ──► PRE_N, SEL_N, TSEL_N, DWL, WSEL, ZRST, SAEI, DINQ
```

Results
-------

Two runs side by side:

- Extracted: the `signoff run` of signoff/tinyreadpath.toml that .ci/run
  made on a clean clone of commit 95f3ae6, with the four drawn leaves
  extracted (capacitance only) and the rest as schematics. These are the
  figures that sign-off judges. The final CI run, on commit 44d995f (the
  same decks with the cell guesses in one shared file), gave the same
  values for every row of both configurations.
- Schematic: `signoff sim signoff/tinyreadpath.toml access checkerboard
  stability startup rin current headroom --schematic` on commit a94666d,
  whose sizes are those of 95f3ae6 except for the trim DAC, which was then
  the steering one (doc/failures/trim_dac_drawn_steps.rst); the current
  bench then ran at reltol 1e-4. The leaf schematics carry no wire loads;
  the estimated loads between the leaves in spice/sense_core.spice are in
  both.

Both at the five corners of the specification (tt, ss_cold, ff_hot, sf_hot,
fs_cold), access also at 0 C and 100 C at each. The worst value is given
with its corner.

| Row | Limit | Schematic | Extracted | Status |
|---|---|---|---|---|
| access_time (ns) | at most 2.5 | 1.718 at ss_cold, 100 C (1.367 to 1.718) | 1.928 at ss_cold, 100 C (1.440 to 1.928) | met |
| access_time_stretch (ns) | at most 1.5 (stretch) | 1.718 | 1.928 | missed (8 of 10 extracted runs) |
| bitline_swing (mV) | at most 50 (stretch) | 67.7 at ff_hot, 0 C (39.3 to 67.7) | 64.9 at ff_hot, 0 C (40.3 to 64.9) | missed |
| precharge_error (mV), own row | at most 5 | 32.6 at fs_cold, 0 C (19.8 to 32.6) | 40.4 at fs_cold, 0 C (26.0 to 40.4) | open |
| input_resistance (ohm) | at most 1000 | 516 at sf_hot (367 to 516) | 578 at sf_hot (413 to 578) | met |
| pm_rgc (deg) | 50 to 180 | 73.9 at ff_hot (73.9 to 78.4) | 72.2 at ff_hot (72.2 to 76.5) | met |
| pm_other_loops (deg) | 50 to 180 | 51.7 at ff_hot (51.7 to 55.7) | 52.3 at ff_hot (52.3 to 55.0) | met |
| startup (ns) | at most 1000 | 53.2 at sf_hot (32.5 to 53.2) | 62.2 at sf_hot (39.5 to 62.2) | met |
| function_tt (bits) | at least 80 | 80 at tt | 80 at tt | met |
| checkerboard (bits) | at least 80 | 80 at every corner | 80 at every corner | met |
| supply_current (uA) | at most 400 | 470.7 at tt | 503.6 at tt | open |
| offset_untrimmed (uA) | reported | -9.0 to 9.0, sigma 3.8 (40 samples, commit ec45210) | -10.2 to 15.4, mean 2.1, sigma 5.1 (40 samples) | reported |
| offset_residual (uA) | at most 1.5 | 4.5 (40 samples, commit ec45210) | 11.4 (sample 40), 20 of 40 above 1.5 | open |
| saturation_margin (mV), own row | at least 50 | -22.8 at ff_hot (make headroom) | no figure (signoff/pending, tool:) | open |
| saturation_margin_tt_extremes (mV), own row | at least 50 | -3.0 at tt, 1.08 V, 100 C (make headroom) | no figure | open |
| input_resistance_drawn (ohm), signoff/sense_amp.toml | at most 1000 | | 579 at sf_hot (414 to 579, cdu alone, rin_cdu bench) | met |
| logic_bench, logic_reset | at most 0 | | | met: 0 failures, 0 unknown outputs (Icarus, RTL and gates of trim_ctrl, column stand-in, commit 0e03dd3; doc/trim_ctrl.rst) |
| model_agreement and flow rows | | | | not built yet |

The schematic trim figures are from a 40-sample run on an earlier design
(commit ec45210), before the latch, VZREF, DAC and layout changes; the trim
bench was not run on the schematic for these sizes. Of the 40 extracted
samples, 10 lie outside the DAC's range of about 3.2 uA on either side and
end at code 0 or 15; the other 30 end within -1.4 to +0.6 uA at 1.2 V and
27 C, and 12 of them miss 1.5 uA at a supply and temperature extreme. The
saturation margins come from `make headroom` in the same CI run, on the
schematic netlists, because the devices of an extracted cell are
renumbered (signoff/pending); at the other corners they are 9.7 mV at
sf_hot, 15.2 at ss_cold, 50.4 at fs_cold and 50.9 at tt.

The drawn leaves pass DRC and LVS in signoff/sense_amp.toml (doc/layout.rst),
and both planted faults are caught: the layout fault (a DAC drain on the
wrong track) by LVS of trim_dac, the circuit fault (the P and N boosters
without their compensation capacitors) by input_resistance (both in the CI
run on 95f3ae6), which reached
6.6 kohm at tt in a trial run of the patch on commit 55539b4.

The open rows and the parts not built yet are listed in signoff/pending,
each with its reason. doc/plots/read_tt.png shows reads of 0 and 1 at tt
and 0 C, rin_tt.png the input impedance and rgc_loop_tt.png the RGC loop
gain at tt, all with the drawn leaves extracted (signoff sim at tt on
commit eeca1a8), and doc/plots/sense_amp_layout.png the four drawn leaves.

Ports
-----

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | in | 10 uA bias current into the pin |
| CLK | in | 250 MHz; high phase is the access, low phase is precharge and Z reset |
| RST_N | in | asynchronous reset of the trim controller, active low |
| WL[15:0] | in | word lines, driven by the row decoder of the cache |
| COL[1:0], WE, TM, DIN | in | column address, write enable, test mode, write data; latched while CLK is high |
| SAE | in | strobe from the timer, gated to the latch in reads and test reads only |
| FUSE_IN[3:0] | in | fused trim code, static; the DAC takes it outside test mode |
| SL, SLB | in | data held by the 112 lumped rows (bench only) |
| DOUT | out | read data, held by the set-reset latch until the next strobe |
| FUSE[3:0] | out | trim code found in test mode, to be blown into the fuses |
| DONE | out | high from the end of the test-mode search until a falling edge of CLK sees TM low |

COL, WE, TM and DIN pass through latches that are open while CLK is low and
closed while it is high. They may change right after the rising edge of CLK;
the benches change them 0.3 ns after it.

Timing
------

At CLK rise, precharge ends, then the addressed mux input (read), the dummy
pair (test mode) or the write select (write) turns on, and ZRST releases Z and
ZB together with the mux: colctl gates the mux select, the dummy select and
the Z reset with PRE_N itself. The strobe SAE comes from the bench 1.2 ns
after CLK at every corner. At CLK fall every access input turns off, then
precharge and the Z reset resume. The strobe delay comes from a charge
budget (doc/charge_budget.rst): Z - ZB at the strobe against what the drawn
latch needs to settle DOUT before the word line falls.

Getting started
---------------

The project needs these tools on the PATH: ngspice (45), xschem, Yosys with
read_slang, Magic, the klayout Python module under $PYTHON_EXE, tclsh with
tcltest, Icarus Verilog (iverilog and vvp), OpenROAD with the
OpenROAD-flow-scripts under $FLOW_HOME, and `signoff`, the sign-off command
of this workplace, which the project needs for its sign-off. PDK_ROOT must
hold ihp-sg13g2. `make plots` also needs gnuplot, outside CI. Two commands
do everything:

```
make read     # netlists, synthesis, layout, then one read bench (access) at the typical corner
make test     # Tcl tests, the headroom check, then signoff run on every configuration in signoff/
```

`make test` is what CI runs (.ci/run). The last line of `signoff run` is
its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending, which
CI prints; this version is not signed off.

Other targets: `make layout` draws the four leaves, `make layout-rules`
prints their LU.b and wide-metal figures, `make headroom` prints the
saturation margin of the CDU and DAC devices on the schematic at every
corner (it stands in for the two saturation rows, see signoff/pending),
`make plots` draws the datasheet plots in doc/plots/ with gnuplot from the
run folders that `signoff run` leaves in build/signoff/tinyreadpath/spec
(the Makefile names a variable for each folder, such as
`READ_RUN=build/signoff/tinyreadpath.sim.access/spec/access/tt_temp_0` for
the run of `make read`), and
`make doc/plots/sense_amp_layout.png` draws the leaves. Outside CI,
`make crossings` runs the short benches at the crossings of the ranges,
`make solid-read` reads 0 after 100 reads of 1, and `make trim-precise`
runs the 40 trim samples at reltol 1e-4; their results are in
doc/sweeps.rst. `make setup-hold` finds the setup and hold times of
colctl's inputs on its transistors at ss_cold, ff_hot and tt, and records
them in doc/setup_hold.rst. `make model-records` runs the column model over
the whole DAC range and over the cell current (doc/model.rst).

Layout of the repository
------------------------

| Path | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file; cdu.sch and trim_dac.sch are generated from the device tables beside them |
| spice/ | levels above the leaves: array (generated by scripts/gen_array.tcl), columns, sense core, column group, top |
| rtl/ | column control (colctl.sv) and trim controller (trim_ctrl.sv), synthesised by mk/logic.mk and converted to kit transistors by scripts/v2spice.tcl |
| model/ | timed real-number SystemVerilog model of the column, one module a file (doc/model.rst) |
| benches/ | ngspice decks; access, checkerboard, current, solid_read, selftrim and model_read are generated by scripts/gen_benches.tcl |
| benches/logic/ | Icarus testbench of trim_ctrl and colctl around the column model, and the reset test of trim_ctrl (scripts/logic_bench.tcl runs them) |
| benches/model/ | Icarus benches of the column model: the model bench's reads and the two records |
| flow/ | SDC and hooks of the OpenROAD flow of colctl and trim_ctrl (scripts/flow.tcl, doc/flow.rst) |
| scripts/ | measurement scripts (Tcl), the trim, model, logic and flow benches, and the layout script |
| tests/ | tcltest tests of the scripts, with their inputs in tests/cases/ |
| signoff/ | configurations, the locked limits and the pending list |
| sweeps/ | configuration of the recorded sweeps outside CI, with the crossing corners |
| doc/ | the datasheet, design review table, model, trim controller, flow, setup and hold, layout notes, offset and charge budgets, CI time profile, sweep records, and one note on each design failure met |
| doc/plots/ | read waveforms, input impedance and RGC loop gain at tt, offset histograms and access times (generated by `make plots` from scripts/plots.tcl tables) and the drawn leaves (generated by `make doc/plots/sense_amp_layout.png`), with their scripts |
| tests/faults/ | planted faults, each a patch whose first lines say it is a deliberate test bug |
| build/layout/ | the drawn leaves, made by `make layout` from scripts/layout.tcl (not committed) |

CPU time
--------

The final CI run (clean clone of commit 44d995f, 8 cores) took 13.7
minutes and 88.5 CPU-minutes (user and system time of the whole
`.ci/run`), against the plan's 100 CPU-minutes. Each run is one ngspice
thread; its time below is the wall time of its run folder, with eight runs
at once.

| Bench | Runs | Plan (CPU-minutes) | Measured (CPU-minutes) | Longest run (minutes) |
|---|---|---|---|---|
| trim | 40 | 30 | 35.8 | 1.1 |
| checkerboard | 5 | 15 | 21.2 | 4.5 (ff_hot) |
| access | 10 | 10 | 12.5 | 1.4 |
| stability | 5 | 10.5 with the three below | 7.0 | 3.6 (fs_cold) |
| startup | 5 | | 3.7 | 0.7 |
| rin | 5 | | 1.2 | 0.6 |
| current | 1 | | 1.5 | 1.5 |
| headroom (signoff run, no figure on the extracted cells) | 9 | | 1.1 | 0.2 |
| sense_amp: DRC, LVS, extraction, rin_cdu, its fault | | 4 | about 1 | |
| fault cdu_booster_cap (rin at five corners) | 5 | 12 | about 3.5 (41 s for the five runs at once) | |
| make all, Tcl tests, make headroom on the schematic | | | about 2 | |

Every run is under the 8-minute cap. The run on commit 95f3ae6, whose
decks differ only in where the cell guesses are written, took 90.3
CPU-minutes and gave the same figures; the one before these changes
(commit 9d95f32) took 121.6. Three changes brought it under the plan:
starting guesses for the operating points of the stability, rin, headroom
and trim benches, which had each spent 200 to 500 Newton iterations in
gmin stepping; trim extremes that start a new transient without reading
the netlist again; and brackets of 0.5 uA for the untrimmed point and the
extremes (doc/ci_time.rst). The rows marked "about" are estimated from
the wall times of their steps in the CI log, not measured per step. The
wall times add up to a little more than the measured total, because a run
also waits for a core. On this machine the same decks have varied by more than 10 %
from run to run (108.2 to 128.4 CPU-minutes for nearly the same decks
before these changes).

Known weaknesses
----------------

Each of these is open, and the run that showed it is named.

- The trim residual is far from its row: 11.4 uA worst of 40 with the
  drawn leaves, because the untrimmed spread (sigma 5.1 uA) is much wider
  than the DAC's range of about 3.2 uA on either side, and 10 samples end
  at code 0 or 15. Inside the range the search ends within -1.4 to
  +0.6 uA, but the flip point moves by up to 2.4 uA at the supply and
  temperature extremes, and at 1.08 V, 0 C a decision depends on the ones
  before it by up to 1 uA (CI run on 95f3ae6;
  doc/failures/trim_dac_drawn_steps.rst). The trim bench runs at reltol
  1e-3 (doc/ci_time.rst).
- The supply current is 504 uA at tt with the drawn leaves (471 uA on the
  schematic) against 400 uA, after three recorded attempts
  (doc/failures/supply_current.rst).
- The bitlines are 26 to 40 mV from the clamp when the mux opens, because
  the word line rises before the mux opens and the half-selected lines are
  not clamped (doc/failures/precharge_error_word_line.rst).
- CDU devices leave saturation at ff_hot, sf_hot and ss_cold and at tt,
  100 C (make headroom, schematic), and signoff gives no saturation figure
  for the extracted cells (signoff/pending).
- At ss_cold and 100 C the reads of 0 settle only 0.10 to 0.13 ns before
  the word line falls, with the read benches at the matched part's fused
  code 5 (signoff sim on the working tree over d1e2440;
  doc/charge_budget.rst).
- trim_ctrl draws 58 uA at tt in read mode, because its flops are clocked
  every cycle while it is idle (current bench, same working tree).
- The drawn cdu is large (56,500 um2) and every finger is its own extracted
  device, which more than doubles the time of every bench that holds it.
- The setup and hold times of colctl's inputs are characterised on the
  schematic-level transistors only, outside CI (make setup-hold, on commit
  14557d2): setup at most 501 ps and hold at most -29 ps over ss_cold,
  ff_hot and tt (doc/setup_hold.rst).
