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

doc/datasheet.rst is the datasheet: ports, timing, every row per corner on
the schematic, the extracted leaves and the model, the tester procedure,
the layout figures and the plots. In short, from the CI run on a clean
clone of commit 61cdae9, with the four drawn leaves extracted (capacitance
only) and the rest as schematics:

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| access_time | at most 2.5 ns | 1.976 ns at ss_cold, 100 C | met |
| read_after_read (own) | 27 reads | 27 at every corner, 0 and 100 C | met |
| input_resistance | at most 1 kohm | 578 ohm at sf_hot | met |
| pm_rgc, pm_other_loops | at least 50 deg | 72.2 and 52.3 deg at ff_hot | met |
| startup | at most 1 us | 62.2 ns at sf_hot, after a 1 us ramp | met |
| function_tt, checkerboard | 80 bits | 80 at every corner | met |
| model_agreement | at most 10 % | 4.63 % at fs_cold | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | met |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0, 0 | +0.016 ns, +0.075 ns, 0 | met |
| selftrim_done, selftrim_code, selftrim_trim_timing (own) | 1, 3 to 5, 0 | 1, 5, 0 | met |
| cell_read_current (own) | at least 12 uA | 12.75 uA at sf_hot | met |
| offset_residual | at most 1.5 uA | 10.875 uA, 19 of 40 samples above | open |
| supply_current | at most 400 uA | 512.1 uA at tt | open |
| precharge_error (own) | at most 5 mV | 40.4 mV at fs_cold, 0 C | open |
| saturation_margin (own) | at least 50 mV | no figure on the extracted cells; -22.8 mV at ff_hot from make headroom on the schematic | open |
| access_time_stretch, bitline_swing (stretch) | 1.5 ns, 50 mV | 1.976 ns, 66.2 mV | missed, gate nothing |

The final CI run, on a clean clone of commit 47c952b, gave the same value
for every row.


The drawn leaves pass DRC and LVS in signoff/sense_amp.toml (SIGNOFF PASS),
and all four planted faults are caught. signoff/pending lists every open
row and part with its reason, and `signoff run` of
signoff/tinyreadpath.toml ends SIGNOFF OPEN: this version is not signed
off.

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
the whole DAC range and over the cell current (doc/model.rst). `make
guesses` writes the read benches' starting guesses anew from the op_point
deck at tt and fs_cold; run it after a change that moves the operating
point.

Layout of the repository
------------------------

| Path | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file; cdu.sch and trim_dac.sch are generated from the device tables beside them |
| spice/ | levels above the leaves: array (generated by scripts/gen_array.tcl), columns, sense core, column group, top |
| rtl/ | column control (colctl.sv) and trim controller (trim_ctrl.sv), synthesised by mk/logic.mk and converted to kit transistors by scripts/v2spice.tcl |
| model/ | timed real-number SystemVerilog model of the column, one module a file (doc/model.rst) |
| benches/ | ngspice decks; access, op_point, checkerboard, current, solid_read, selftrim and model_read are generated by scripts/gen_benches.tcl, and op_guesses.spice, the starting guesses of access, solid_read and checkerboard, by scripts/gen_guesses.tcl (`make guesses`) |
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

The final CI run, on a clean clone of commit 47c952b, took 18.7 minutes on
8 cores and 133.1 CPU-minutes (user and system time of the whole
`.ci/run`) on this machine, with the same value for every row as the run
on 61cdae9 (20.6 minutes, 147.9 CPU-minutes). The benches whose decks it
shares with the run on commit e153ffc (stability, startup, rin, headroom,
model, logic, flow, selftrim) took 27.1 CPU-minutes against 20.1 there, so
this machine is about 1.35 times slower (1.43 in the run on 61cdae9).
Scaled by that, the run is about 99 CPU-minutes (103 for 61cdae9) against
the plan's 100: at the limit, within the run-to-run spread
(doc/ci_time.rst). Each run is one ngspice thread; its time below is the
wall time of its run folder, with eight runs at once.

| Bench | Runs | Plan (CPU-minutes) | Measured (CPU-minutes) | Longest run (minutes) |
|---|---|---|---|---|
| trim | 40 | 30 | 42.4 | 1.3 |
| checkerboard | 5 | 15 | 28.3 | 5.9 |
| access (with the reads after reads) | 10 | 10 | 28.2 | 3.0 |
| stability | 5 | 10.5 with the three below | 9.0 | 4.6 (fs_cold) |
| startup | 5 | | 4.8 | 1.0 |
| rin | 5 | | 1.7 | 1.0 |
| current | 1 | | 1.5 | 1.5 |
| headroom (signoff run, no figure on the extracted cells) | 9 | | 1.4 | 0.4 |
| model | 5 | 7.5 | 7.2 | 1.5 |
| selftrim | 1 | | 0.9 | 0.9 |
| logic, flow | 2 | 4 | 0.4, 1.7 | 1.7 |
| faults bitcell_access_length, cdu_booster_cap, trim_half_adds | 7 | 12 | about 4 (79, 70 and 23 s of wall time, builds included) | |
| sense_amp: DRC, LVS, extraction, rin_cdu, its fault | | 4 | about 1 | |
| make all, Tcl tests, make headroom on the schematic | | | about 3 | |

Every run is under the 8-minute cap. On the earlier machine the same
decks varied by more than 10 % from run to run (82.6 to 95.2 CPU-minutes).
trim_ctrl's cells cost about 30 % in every whole-circuit bench; the read
benches got it back from trapezoidal integration with a looser truncation
tolerance, and the access and checkerboard decks start their operating
point from generated guesses (doc/ci_time.rst). The rows marked "about"
are estimated from the wall times of their steps, not measured per step.

Known weaknesses
----------------

Each of these is open, and the run that showed it is named; the figures
are from the CI run on 61cdae9 unless another run is given.

- The trim residual is far from its row: 10.9 uA worst of 40 with the
  drawn leaves, because the untrimmed spread (sigma 5.0 uA) is much wider
  than the DAC's range of about 4.9 uA on either side, and 11 samples end
  at code 0 or 15. Inside the range the search ends within -0.9 to
  +0.4 uA, but the flip point moves by up to 2.1 uA at the supply and
  temperature extremes. The trim bench runs at reltol 1e-3
  (doc/ci_time.rst).
- The supply current is 512.1 uA at tt with the drawn leaves (478.4 uA on
  the schematic before the latch change) against 400 uA, after three
  recorded attempts (doc/failures/supply_current.rst).
- The bitlines are 25 to 40 mV from the clamp when the mux opens, because
  the word line rises before the mux opens and the half-selected lines are
  not clamped (doc/failures/precharge_error_word_line.rst).
- CDU devices leave saturation at ff_hot, sf_hot and ss_cold and at tt,
  100 C (make headroom, schematic), and signoff gives no saturation figure
  for the extracted cells (signoff/pending).
- At ss_cold and 100 C the slowest read, a 1 right after four reads of 0,
  settles only 0.03 ns before the word line falls, and the weakest read of
  1 reaches the strobe with +5.9 mV, with the read benches at the matched
  part's fused code 4 (doc/charge_budget.rst). A read still moves by about
  1.5 mV there with the value read before it (3.5 mV at tt and 100 C),
  which has not been traced (doc/failures/latch_reset_memory.rst).
- The CI time is at the plan's 100 CPU-minutes once scaled to the machine
  of the earlier runs (about 99 and 103 in the last two runs), with the
  reads after reads in the access bench (doc/ci_time.rst).
- The drawn cdu is large (56,500 um2) and every finger is its own extracted
  device, which more than doubles the time of every bench that holds it.
- The setup and hold times of colctl's inputs are characterised on the
  schematic-level transistors only, outside CI (make setup-hold, on commit
  14557d2): setup at most 501 ps and hold at most -29 ps over ss_cold,
  ff_hot and tt (doc/setup_hold.rst).
- On the schematic the self-trim search ends at code 8, where the
  row holds the extracted matched part's code 4 (signoff sim --schematic on
  61cdae9).
