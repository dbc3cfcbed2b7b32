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

@@RESULTS@@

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
tcltest, and `signoff`, the sign-off command of this workplace, which the
project needs for its sign-off. PDK_ROOT must hold ihp-sg13g2. Two commands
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
`make plots` redraws doc/plots/read_tt.png with gnuplot from the access run
at tt and 0 C that `make read` leaves in build/, and
`make doc/plots/sense_amp_layout.png` draws the leaves. Outside CI,
`make crossings` runs the short benches at the crossings of the ranges,
`make solid-read` reads 0 after 100 reads of 1, and `make trim-precise`
runs the 40 trim samples at reltol 1e-4; their results are in
doc/sweeps.rst.

Layout of the repository
------------------------

| Path | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file; cdu.sch and trim_dac.sch are generated from the device tables beside them |
| spice/ | levels above the leaves: array (generated by scripts/gen_array.tcl), columns, sense core, column group, top |
| rtl/colctl.sv | column control, synthesised by mk/logic.mk and converted to kit transistors by scripts/v2spice.tcl |
| benches/ | ngspice decks; access, checkerboard, current and solid_read are generated by scripts/gen_benches.tcl |
| scripts/ | measurement scripts (Tcl), the trim bench and the layout script |
| tests/ | tcltest tests of the scripts, with their inputs in tests/cases/ |
| signoff/ | configurations, the locked limits and the pending list |
| sweeps/ | configuration of the recorded sweeps outside CI, with the crossing corners |
| doc/ | design review table, layout notes, offset and charge budgets, CI time profile, sweep records, and one note on each design failure met |
| doc/plots/ | read waveforms at tt (generated by `make plots`) and the drawn leaves (generated by `make doc/plots/sense_amp_layout.png`), with their scripts |
| tests/faults/ | planted faults, each a patch whose first lines say it is a deliberate test bug |
| build/layout/ | the drawn leaves, made by `make layout` from scripts/layout.tcl (not committed) |

@@CPU@@

@@WEAK@@
