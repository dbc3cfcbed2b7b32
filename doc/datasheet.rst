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
RST_N        in        Asynchronous reset of trim_ctrl, active low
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
rises. trim_ctrl samples TM at the falling edge of CLK, so TM changed right
after a rising edge reaches both blocks in the same cycle.

The access time is taken from the word line's rise through VDD/2 to DOUT
through VDD/2. DOUT holds its value until the next strobe.

@ACCESS@

Results
-------

@RESULTS@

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
input, and the code range covers about -3.3 to +1.5 uA of input offset
around the systematic offset (model records, doc/model.rst). The matched
part ends at code 5.

Tester procedure
----------------

1. Power up. Ramp VDD to the test supply (1.2 V nominal) with IBIAS at
   10 uA, CLK low, RST_N low, TM low and every WL low. Wait 1 us after the
   ramp ends; the clamp, the precharge rail and the Z reference settle
   within @STARTUP@ of it at every corner. Pass: supply current within the
   limit of the test program.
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
   after the fifth falling edge (six clock cycles after TM), HALF low again.
6. Read FUSE[3:0] with DONE high. Pass: a code from 1 to 14. A code of 0 or
   15 means the offset lies at or beyond the end of the DAC's range, and
   the residual is not bounded by the trim.
7. Leave test mode: drop TM after a rising edge. At the next falling edge
   trim_ctrl returns to idle and DONE falls; FUSE keeps the code.
8. Blow the fuses with the code from FUSE, and drive FUSE_IN from them.
   With TM low, TRIM follows FUSE_IN and HALF is low.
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
(doc/flow.rst): routed with no violation, setup slack @FLOWSETUP@ and hold
slack @FLOWHOLD@ at the slow and fast Liberty corners with a 5 % derate.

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

@OPEN@
