tinyreadpath datasheet
======================

tinyreadpath is the current-mode column read path of an L1 data cache, a
hard macro in IHP SG13G2 built from sg13_lv devices. It reads one bit of a
column group of four columns by current rather than by a bitline
differential. A current differencing unit (CDU) holds both bitlines of the
selected column at a clamp level about 0.25 V below VDD with flipped
voltage followers whose loops are improved by a regulated cascode, takes
the cell's read current, and integrates the difference of the two bitline
currents with opposite signs on two high-impedance nodes, Z and ZB. A
StrongARM latch compares Z with ZB at one fixed strobe delay after the
clock edge, at every corner. A differential 4-bit current DAC cancels the
offset of the CDU and the latch. Its code is found on the tester by the
built-in trim controller and blown into fuses outside the macro.

The macro holds one column group of 4 columns by 16 rows at transistor
level; the other 112 rows of each 128-row bitline are lumped into a row
load. The column mux, CDU, trim DAC and latch are drawn; the cells, the
precharge, the write drivers and the dummy pair are schematics with
estimated wire loads; colctl and trim_ctrl are synthesised to kit standard
cells.

Block diagram
-------------

::

   WL[15:0] ──────► bitcell x64 (4 columns x 16 rows) ── rowload x4 (112 rows each)
                       │ BL[c], BLB[c]
   PRE_N ──► precharge x4 ◄── VPRE (from the CDU)     WSEL[c], DINQ ──► write_driver x4
                       │
   SEL_N[3:0], TSEL_N ──► colmux 4:1 PMOS, fifth pair from dummy_pair (replica bitlines)
                       │ DL, DLB
            ┌───────── cdu: FVF + RGC inputs P (DL) and N (DLB) ─────────────┐
   IBIAS ──►│ bias, VCL reference, VPRE replica, VZREF buffer, Z/ZB reset     │
            └──────────┬──────────────────────────────────────┬───────────────┘
                       Z ◄──── trim_dac (4 bit + HALF) ───────► ZB
                       └──────► sa_latch (StrongARM + SR) ◄───┘ ◄── SAEI
                                        │
                                      DOUT ──► trim_ctrl ──► TRIM[3:0], HALF, FUSE[3:0], DONE
   CLK, COL[1:0], WE, TM, DIN, SAE ──► colctl ──► PRE_N, SEL_N, TSEL_N, DWL, WSEL, ZRST, SAEI, DINQ
   CLK, RST_N, TM, FUSE_IN[3:0] ──────► trim_ctrl

Ports
-----

============ ========= ===============================================================
Port         Direction Function
============ ========= ===============================================================
VDD, VSS     supply    1.08 to 1.32 V
IBIAS        in        10 uA into the pin
CLK          in        250 MHz; the high phase is the access, the low phase precharge
                       and Z reset
RST_N        in        Asynchronous reset of trim_ctrl, active low. Hold RST_N low
                       while the supply ramps and release it before the first read;
                       until then trim_ctrl can drive a code other than FUSE_IN
WL[15:0]     in        Word lines from the row decoder
COL[1:0]     in        Column address, latched at the rising edge of CLK
WE           in        Write enable, latched at the rising edge
DIN          in        Write data, latched at the rising edge
TM           in        Test mode: reads go to the dummy pair and trim_ctrl searches;
                       latched by colctl at the rising edge, sampled by trim_ctrl at
                       the falling edge
SAE          in        Strobe from the timer, 1.2 ns after CLK rises; passed to the
                       latch in reads and test reads only
FUSE_IN[3:0] in        Fused trim code, static in normal mode
DOUT         out       Read data, held until the next strobe
FUSE[3:0]    out       Code found by the search
DONE         out       High once the search has ended, until TM is seen low
SL, SLB      in        Data of the 112 lumped rows (testbench only)
============ ========= ===============================================================

Operating range
---------------

================== ===============================================
Supply VDD         1.08 to 1.32 V
Temperature        0 to 100 C
Bias IBIAS         10 uA
Clock              250 MHz, 50 % duty cycle
Strobe SAE         1.2 ns after the rising edge of CLK at the pins
Corners simulated  tt (1.20 V, 27 C), ss_cold (1.08 V, 0 C), ff_hot
                   (1.32 V, 100 C), sf_hot (1.08 V, 100 C), fs_cold
                   (1.08 V, 0 C); access also at 0 and 100 C at each
================== ===============================================

Timing
------

::

            ┌─────────── access ───────────┐             ┌──────
   CLK  ────┘                              └─────────────┘
   COL, WE, DIN, TM  ══X═══════════════════════════════════X════
                 setup │ hold                        (next access)
   WL   ─────┐┌───────────────────────────────┐
             └┘ 50 % at about 0.1 ns after CLK └──────────────────
   mux, ZRST release        ─┐ 0.27 ns (tt) to 0.43 ns (ss_cold)
   SAE                          1.2 ns ┌───────┐
   DOUT ═══════════════════════════════════X═══════════════════════
                 access time, from WL rise │
   TRIM, HALF (test mode)                            ═X══ at CLK fall

COL, WE, TM and DIN pass through latches that are open while CLK is low.
They may change right after the rising edge of CLK, and must be stable the
setup time before the next one. The figures are from `make setup-hold`
(doc/setup_hold.rst, commit 14557d2), on the transistor netlist of the
synthesised colctl with its measured loads; pin to pin, worst of both
edges:

======== ============ ============ ======= ============ ============ =======
Pin      Setup        Setup        Setup   Hold         Hold         Hold
         ss_cold (ps) ff_hot (ps)  tt (ps) ss_cold (ps) ff_hot (ps)  tt (ps)
======== ============ ============ ======= ============ ============ =======
COL[1:0] 501          235          317     -36          -29          -31
WE       386          177          240     -36          -30          -31
TM       490          215          311     -36          -30          -31
DIN      126          63           86      -40          -29          -31
======== ============ ============ ======= ============ ============ =======

A negative hold time means the input may change that long before CLK
rises. trim_ctrl samples TM at the falling edge of CLK. A TM raised right
after a rising edge makes the next cycle a test read in colctl, and
trim_ctrl starts its search at the falling edge before it, so the first
trial code is set while ZRST holds Z.

The access time is taken from the word line's rise through VDD/2 to DOUT
through VDD/2. DOUT holds its value until the next strobe.

Access time at each corner, from the CI run named under Results, with the
four drawn leaves extracted:

=========== ========== ========== ========== ========== ==========
Temperature tt         ss_cold    ff_hot     sf_hot     fs_cold
=========== ========== ========== ========== ========== ==========
0 C         1.613 ns   1.953 ns   1.482 ns   1.857 ns   1.768 ns
100 C       1.631 ns   1.976 ns   1.499 ns   1.857 ns   1.777 ns
=========== ========== ========== ========== ========== ==========

The access bench reads a checkerboard without writes first, values after
reads of the same value and of the other on all four columns, then reads
after four reads of the other value and after writes (27 reads). The
slowest read is a 1 right after four reads of 0 at ss_cold and 100 C. It
settles 0.03 ns before the word line falls, short of the 0.2 ns that the
design aims at (Open rows).

Results
-------

Three sets of figures are given:

- Extracted: `signoff run signoff/tinyreadpath.toml` in the CI run on a
  clean clone of commit 61cdae9, with the four drawn leaves simulated as
  their capacitance-only extraction and the rest as schematics. These are
  the figures that sign-off judges.
- Schematic: `signoff sim signoff/tinyreadpath.toml access checkerboard
  current selftrim model --schematic` on the working tree over commit
  61cdae9, whose circuits and decks are those of that commit; Rin, phase
  margins and start-up from `signoff sim ... stability startup rin
  --schematic` on commit b4a6301, before the latch change, which left
  these three unchanged on the extracted leaves. The trim bench was not
  run on the schematic.
- Model: the column model with the parameters that the model bench took
  from its block runs at each corner, in the same CI run.

The read benches hold the fuses at the matched part's code 4, except the
model bench's read, which keeps mid-scale 8 as the model does.

============================ ========= ========= ========= ========= ========= ============
Row                          tt        ss_cold   ff_hot    sf_hot    fs_cold   Limit
============================ ========= ========= ========= ========= ========= ============
Access (ns), E               1.631     1.976     1.499     1.857     1.777     at most 2.5
Access (ns), S               1.490     1.749     1.404     1.637     1.596
Reads right, E               27        27        27        27        27        27 (own)
Reads right, S               27        27        27        27        27
Bitline swing, E             57.6      49.5      66.2      49.2      58.1      50 (stretch)
Bitline swing, S             58.1      49.7      71.5      49.4      60.1
Precharge err., E            35.4      35.6      35.9      30.9      40.4      at most 5
Precharge err., S            28.6      29.5      27.8      24.8      35.1
Rin (ohm), E                 440       434       542       578       413       at most 1000
Rin (ohm), S                 390       385       493       516       367
PM RGC (deg), E              73.9      76.5      72.2      75.0      73.9      50 to 180
PM RGC (deg), S              76.0      78.4      73.9      76.9      76.1
PM other (deg), E            52.5      55.0      52.3      54.3      54.1      50 to 180
PM other (deg), S            52.2      55.7      51.7      54.1      54.3
Start-up, 1 us ramp (ns), E  46.5      50.5      55.2      62.2      39.5      at most 1000
Start-up, 1 us ramp (ns), S  38.2      42.5      46.2      53.2      32.5
Checkerboard, E              80        80        80        80        80        at least 80
Checkerboard, S              80        80        80        80        80
Model error (%), E           2.46      1.12      3.19      2.41      4.63      at most 10
Model error (%), S           2.82      3.61      5.44      5.11      1.90
============================ ========= ========= ========= ========= ========= ============

E is extracted and S schematic. Access, reads right, bitline swing and
precharge error are the worse of 0 and 100 C (mV for both), the last two
over the reads of column 0; the access table above has both temperatures. The model error compares the model's read with the
transistor read of the model bench, whose access times are these (the
slower of a read of 1 after a 0 and a read of 0 after a 1, code 8):

================ ========= ========= ========= ========= =========
Read             tt        ss_cold   ff_hot    sf_hot    fs_cold
================ ========= ========= ========= ========= =========
Model            1.576 ns  1.867 ns  1.450 ns  1.784 ns  1.664 ns
Transistors, E   1.612 ns  1.869 ns  1.498 ns  1.828 ns  1.745 ns
================ ========= ========= ========= ========= =========

At the typical corner alone:

=================================== ============== ============== ==============
Row                                 Extracted      Schematic      Limit
=================================== ============== ============== ==============
Supply current, reads at 250 MHz    512.1 uA       478.6 uA       at most 400 uA
Function at tt (checkerboard)       80 bits        80 bits        at least 80
Self-trim: DONE, code               1, 5           1, 8           1, within 3-5
Self-trim: TRIM changes, CLK high   0              0              0
Cell read current at sf_hot         12.75 uA       12.75 uA       at least 12 uA
Offset before trim, 40 samples      -9.62 to       not run        reported
                                    15.12 uA
Offset after trim, 40 samples       10.875 uA      not run        at most 1.5 uA
                                    worst, 19
                                    above 1.5
=================================== ============== ============== ==============

The supply current splits into the sense core 372.6 uA, colctl 119.9 uA,
the columns 13.0 uA and trim_ctrl 5.3 uA (extracted). On the schematic the
self-trim search ends at code 7, not 5: the schematic's systematic offset
differs from the drawn leaves', and the code is held to the extracted
matched part's.

The logic and its flow, in the same CI run: the self-checking logic bench
around the model gave 0 failures and the reset test 0 unknown outputs (RTL
and gate netlist of trim_ctrl in Icarus); the OpenROAD flow of colctl and
trim_ctrl ended with setup slack +0.016 ns and hold slack +0.075 ns (worst
of the slow and fast corners, 5 % derate) and no route violation. The
four planted faults were caught: a bitcell with long access devices
(cell read current 9.17 uA at sf_hot), the boosters without their
compensation capacitors (input resistance 9.7 kohm at ff_hot), a DAC drain
on the wrong track (LVS of trim_dac), and trim_ctrl showing the trial code
plus one (566 failures in the logic bench).

Test mode and trim
------------------

In test mode colctl connects the CDU to the dummy pair instead of a column.
The two dummy stacks each sink about half a cell's read current on replica
bitlines, so a test read sees only the offset of the read path. trim_ctrl
runs a 4-step successive approximation on DOUT. Each trial code is read
once with HALF asserted, which takes half a DAC step off, and its bit is
kept when DOUT comes out low. The search then ends at the code nearest the
flip point, within half a step. TRIM and HALF change only at the falling
edge of CLK, while ZRST holds Z (doc/trim_ctrl.rst).

One DAC step is 0.147 uA at Z at tt, about 0.34 uA referred to the CDU
input, and the code range covers about -3.25 to +1.45 uA of input offset
around the systematic offset (model records, doc/model.rst). The trim
bench, which counts the charge at the strobe, sees about 0.65 uA a step at
the input. The matched part ends at code 4.

Tester procedure
----------------

1. Power up. Ramp VDD to the test supply (1.2 V nominal) with IBIAS at
   10 uA, CLK low, RST_N low, TM low and every WL low. Wait 1 us after the
   ramp ends. After a 1 us supply ramp the clamp, the precharge rail and
   the Z reference settle within 62.2 ns of its end at every corner
   (sf_hot, extracted); a faster ramp leaves more of the settling after
   its end, within the 1 us wait. Pass: supply current within the limit of
   the test program.
2. Reset. Hold RST_N low for at least 10 ns, then raise it while CLK is
   high. Pass: DONE low, FUSE[3:0] = 0.
3. Normal reads before trim. With TM low and FUSE_IN at 8 (mid-scale), write
   and read a checkerboard on each column. This step screens gross
   defects; an untrimmed part may fail reads near its offset limit.
4. Enter test mode. Raise TM 0.1 to 1 ns after a rising edge of CLK, with
   WE low. From the next cycle on, every read goes to the dummy pair. Keep
   the word lines low, SAE at its 1.2 ns delay, and CLK at 250 MHz with a
   high phase of at least 2 ns; DOUT must settle before the falling edge,
   so a colder or slower test condition needs a longer high phase.
5. Search. trim_ctrl starts at the first falling edge that sees TM high and
   decides one bit at each of the next four falling edges. Pass: DONE high
   from the fifth falling edge after TM rises, HALF low again.
6. Read FUSE[3:0] with DONE high. Pass: a code from 1 to 14. A code of 0 or
   15 means the offset lies at or beyond the end of the DAC's range, and
   the residual is not bounded by the trim.
7. Leave test mode: drop TM after a rising edge. At the next falling edge
   trim_ctrl returns to idle and DONE falls; FUSE keeps the code.
8. Blow the fuses with the code from FUSE, and drive FUSE_IN from them.
   With TM low, TRIM follows FUSE_IN and HALF is low. Hold RST_N low while
   the supply ramps and release it before the first read; until then
   trim_ctrl can drive a code other than FUSE_IN.
9. Check normal reads at the fused code: checkerboard and inverse on each
   column at 250 MHz, at the supply and temperature of the test program.
   Pass: every bit read correctly.

Layout
------

The four drawn leaves pass DRC and LVS in signoff/sense_amp.toml, and are
simulated as their capacitance-only extraction in every whole-circuit
bench (doc/layout.rst). Their own script reports two rules for this
datasheet (`make layout-rules`):

============ ======== ============================== ==================================
Cell         Area     Worst N+ to substrate tie      Least spacing beside wide metal
             (um2)    (LU.b, limit 20 um)
============ ======== ============================== ==================================
colmux       803      no N+ outside NWell            no wide metal
sa_latch     831      3.10 um                        no wide metal
trim_dac     13,766   1.52 um                        no wide metal
cdu          56,486   6.70 um                        3.0 um (Metal5 capacitor plates)
============ ======== ============================== ==================================

The wide-metal limits are 0.22 um on Metal1 (wider than 0.3 um) and 0.24 um
on Metal2 to Metal5 (wider than 0.39 um) over a run above 1 um.

colctl and trim_ctrl go through the kit's stock OpenROAD flow together
(doc/flow.rst): routed with no violation, setup slack +0.016 ns and hold
slack +0.075 ns at the slow and fast Liberty corners with a 5 % derate.

Plots
-----

.. image:: plots/read_tt.png
.. image:: plots/rin_tt.png
.. image:: plots/rgc_loop_tt.png
.. image:: plots/offset_hist.png
.. image:: plots/access_corners.png
.. image:: plots/sense_amp_layout.png

Open rows
---------

Each is listed in signoff/pending with its reason; figures from the CI
run on commit 61cdae9, extracted leaves.

- Residual offset after trim: 10.875 uA worst of 40 samples against
  1.5 uA, 19 samples above 1.5 uA. The untrimmed spread (sigma 5.0 uA) is
  wider than the DAC's range, 11 samples end at code 0 or 15, and inside
  the range the flip point moves by up to 2.1 uA at the supply and
  temperature extremes (doc/failures/trim_residual.rst and the notes it
  names).
- Supply current: 512.1 uA at tt against 400 uA, after three recorded
  attempts (doc/failures/supply_current.rst).
- Precharge error (own row): 25.2 to 40.4 mV against 5 mV; the lines with
  a cell current droop between the word-line rise and the mux opening
  (doc/failures/precharge_error_word_line.rst).
- Saturation margin (own rows): signoff gives no figure for the extracted
  cdu and trim_dac, because their devices are renumbered (a tool
  limitation); `make headroom` on the schematic stands in and gave
  -22.8 mV at ff_hot, 9.7 at sf_hot and 15.2 at ss_cold against 50 mV
  (doc/failures/mirror_headroom.rst).
- Read margin: at ss_cold and 100 C the slowest read settles 0.03 ns
  before the word line falls, short of the 0.2 ns aim, and the weakest
  read of 1 reaches the strobe with +5.9 mV (doc/charge_budget.rst).
- Stretch rows, which gate nothing: access under 1.5 ns is met only at
  ff_hot, 0 C and 100 C; the bitline swing is 42.6 to 66.2 mV against 50 mV.
