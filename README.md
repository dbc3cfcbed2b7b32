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
whose units are steered between Z and ZB, cancels the offset of the CDU and
the latch, with a code found in test mode and blown into fuses.

This first cut holds one column group at transistor level: four columns of
sixteen 6T cells, with the other 112 rows of each bitline lumped into a load
cell, the sense core, and the column control logic synthesised to kit
standard cells. Every block is a first-cut schematic. The four leaves of the
sense amplifier (colmux, cdu, trim_dac, sa_latch) are also drawn by script
and signed off on their own in signoff/sense_amp.toml (doc/layout.rst), but
the read path benches still simulate their schematics.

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

Every figure below comes from the schematic (transistor netlists with
estimated wire loads; nothing is extracted yet), from the `signoff run` that
.ci/run made on a clean clone of commit 54d03d5 (the commits up to 79cf769
change documents only), at the five corners of the specification (tt, ss_cold, ff_hot,
sf_hot, fs_cold), with access also at 0 C and 100 C at each corner. The
worst value is given with its corner.

| Row | Limit | Worst | Range | Status |
|---|---|---|---|---|
| access_time (ns) | at most 2.5 | 1.955 at ss_cold, 100 C | 1.584 to 1.955 | met on the schematic; extracted core not drawn |
| access_time_stretch (ns) | at most 1.5 (stretch) | 1.955 | 1.584 to 1.955 | missed |
| bitline_swing (mV) | at most 50 (stretch) | 85.5 at ff_hot, 0 C | 51.9 to 85.5 | missed |
| input_resistance (ohm) | at most 1000 | 544 at sf_hot | 390 to 544 | met |
| pm_rgc (deg) | 50 to 180 | 70.1 at ff_hot | 70.1 to 73.9 | met |
| pm_other_loops (deg) | 50 to 180 | 52.1 at ff_hot | 52.1 to 55.1 | met |
| startup (ns) | at most 1000 | 30.2 at sf_hot | 17.5 to 30.2 | met |
| offset_untrimmed (uA) | reported | | -9.025 to 9.025 over 40 samples (sigma 3.8) | reported |
| offset_residual (uA) | at most 1.5 | 4.5 (sample 10, 1.08 V, 0 C) | 0.375 to 4.5, 5 of 40 above 1.5 | open |
| function_tt (bits) | at least 80 | 80 at tt | | met |
| checkerboard (bits) | at least 80 | 75 at ss_cold | 80 at the other four corners | open |
| supply_current (uA) | at most 400 | 453.9 at tt | | open |
| model_agreement, logic and flow rows | | | | not built yet |

The two offset rows come from a later run, `signoff sim` of the trim bench
at tt with 40 samples on commit ec45210 (schematic), after the trim fixes of
doc/failures/trim_mode_difference.rst and the differential DAC. The nominal
residual of the 38 samples inside the DAC range has a mean of +0.02 uA and
a sigma of 0.40 uA.

The open rows and the parts not built yet are listed in signoff/pending,
each with its reason. The stability bench also prints the least saturation
margin of the CDU devices. It is 31 mV at tt, 46 mV at ss_cold and 35 mV at
fs_cold, but -58 mV at ff_hot (the NMOS mirror cascode MDNC) and -10 mV at
sf_hot (the follower MFN), where those devices leave saturation.

Ports
-----

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | in | 10 uA bias current into the pin |
| CLK | in | 250 MHz; high phase is the access, low phase is precharge and Z reset |
| WL[15:0] | in | word lines, driven by the row decoder of the cache |
| COL[1:0], WE, TM, DIN | in | column address, write enable, test mode, write data; latched while CLK is high |
| SAE | in | strobe from the timer, gated to the latch in read cycles only |
| TRIM[3:0], HALF | in | trim code and half-LSB search step, top-level inputs until the trim controller exists |
| SL, SLB | in | data held by the 112 lumped rows (bench only) |
| DOUT | out | read data, held by the set-reset latch until the next strobe |

COL, WE, TM and DIN pass through latches that are open while CLK is low and
closed while it is high. They may change right after the rising edge of CLK;
the benches change them 0.3 ns after it.

Timing
------

At CLK rise, precharge ends, then the addressed mux input (read), the dummy
pair (test mode) or the write select (write) turns on, and ZRST releases Z and
ZB together with the mux. The strobe SAE comes from the bench 1.4 ns after
CLK. At CLK fall every access input turns off, then precharge and the Z reset
resume. The architecture placed the strobe 0.9 ns after the word line, but
the first-cut CDU brings the cell current to Z more slowly than that
budget assumed, so the strobe is later (doc/failures/strobe_window.rst).

Getting started
---------------

The project needs these tools on the PATH: ngspice (45), xschem, Yosys with
read_slang, tclsh with tcltest, and `signoff`, the sign-off command of this
workplace. PDK_ROOT must hold ihp-sg13g2. Two commands do everything:

```
make read     # netlists, synthesis, then one read bench (access) at the typical corner
make test     # Tcl tests, then signoff run on every configuration in signoff/
```

`make plots` redraws doc/plots/read_tt.png with gnuplot from the access
run at tt and 0 C that `make read` leaves in build/. `make test` is what CI
runs (.ci/run). The last line of `signoff run` is its verdict, and only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints; this first cut is
not signed off.

Layout of the repository
------------------------

| Path | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file; cdu.sch and trim_dac.sch are generated from the device tables beside them |
| spice/ | levels above the leaves: array (generated by scripts/gen_array.tcl), columns, sense core, column group, top |
| rtl/colctl.sv | column control, synthesised by mk/logic.mk and converted to kit transistors by scripts/v2spice.tcl |
| benches/ | ngspice decks; access, checkerboard and current are generated by scripts/gen_benches.tcl |
| scripts/ | measurement scripts (Tcl) and the trim bench |
| tests/ | tcltest tests of the scripts, with their inputs in tests/cases/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review table and one note on each design failure met |
| doc/plots/ | read waveforms at tt (generated by `make plots`) and their gnuplot script |
| build/layout/ | the drawn leaves, made by `make layout` from scripts/layout.tcl (not committed) |

CPU time
--------

The same run took 149 CPU-minutes (user and system time of the whole
`signoff run`) and 32 minutes on 8 cores, against an aim of 70 CPU-minutes
and 30 minutes. Each run is one ngspice thread, and its time below is the
wall time of its run folder, with no more runs than cores.

| Bench | Runs | CPU-minutes | Longest run (minutes) |
|---|---|---|---|
| access | 10 | 21.0 | 2.9 |
| checkerboard | 5 | 59.7 | 21.3 (ss_cold) |
| trim | 40 | 28.1 | 1.0 |
| stability | 5 | 5.8 | 1.3 |
| startup | 5 | 1.5 | 0.3 |
| current | 1 | 1.4 | 1.4 |
| rin | 5 | 1.2 | 0.3 |

The checkerboard at ss_cold sets the wall time. The trim row is from the
later 40-sample run named under the results (0.70 CPU-minutes a sample),
after its bisections were narrowed to windows around each predicted flip
point; the others are from the CI run.

Known weaknesses
----------------

Each of these is open, and the run that showed it is named.

- The supply current is 454 uA at tt against the 400 uA row
  (doc/failures/supply_current.rst). The FVF inputs run at 35 uA each and
  colctl switches about 0.36 pF a cycle.
- At ss_cold a read of 0 latches 2.0 to 2.05 ns after the word line rises,
  just after the word line falls, in the checkerboard run (schematic). Reads of 1 are
  about 0.1 ns faster, because DOUT falls through two stages of the
  set-reset latch. A strobe 0.05 ns earlier with a stronger strobe driver
  gained 0.04 ns and still missed four bits, so it was not kept.
- VPRE does not hold the bitlines at the clamp level during precharge. At
  tt they sag to about 0.87 V and return to 0.90 V by the end of
  precharge, while the CDU clamps them near 0.95 V, so every read begins
  with a 50 to 60 mV step on the selected bitlines (doc/plots/read_tt.png,
  from the access run at tt, schematic). This is most of the bitline swing that the
  stretch row counts.
- The trim residual is open. Two of 40 samples (10 and 35, about 9 uA)
  lie outside the DAC range of about 5 uA, which is sized for the 1.2 uA
  untrimmed sigma of doc/offset_budget.rst while the CDU still gives 3.8 uA.
  Three more exceed 1.5 uA at a supply and temperature extreme (samples 13,
  36 and 18: 2.75, 2.25 and 1.75 uA), and the drift there depends on the
  sample, not only on its code (trim run of the results, schematic).
- Z - ZB keeps about 3.7 mV from the previous cycle at the strobe (about
  0.5 uA at the input), measured with alternating bench currents at tt on the schematic
  (doc/failures/latch_memory.rst).
- Two CDU devices leave saturation at ff_hot and sf_hot (stability bench,
  see the results).
- Setup and hold times of COL, WE, TM and DIN to rising CLK are not
  characterised.
