Setup and hold of colctl
========================

colctl catches COL[1:0], WE, TM and DIN in kit latches (sg13g2_dllrq_1
with GATE_N on CLK) that are open while CLK is low and close when it rises.
Behind the latches the decode feeds the output gates, and every access
output is gated by CLK, so an input that changes during precharge moves
nothing but DINQ until CLK rises. Two paths set the timing at the pins. The
latch must close on the new value, and the decoded enable must reach its
output gate before CLK alone would switch that gate. The second is the
longer one, because CLK reaches SEL_N, WSEL, TSEL_N and DWL through only
two or three gates, while an input passes the latch and one or two levels of
decode first. The setup times below are set by it, and the hold times by
the latch.

Definition
----------

Times are taken between 50 % points at the pins: the input's edge and the
rising edge of CLK.

* Setup time: the least time from an input change to CLK rise for which
  the cycle acts on the new value. Every output that the new value
  switches (SEL_N[c], WSEL[c], TSEL_N and DWL, ZRST, SAEI, DINQ) must cross
  VDD/2 for the last time within 10 % or 20 ps, whichever is larger, of
  its delay with the input long settled, and end within 10 % of VDD of its
  rail. Every output that the new value leaves alone must stay within 10 %
  of VDD of its rail.
* Hold time: the least time after CLK rise for which the old value must
  stay, so that the cycle acts on the old value by the same rules. A
  negative hold time means the input may change that long before CLK
  rises.

The delays count from the CLK pin, except SAEI, which counts from the SAE
pin, and DINQ. DINQ follows DIN through the open latch, so its delay counts
from the DIN pin and is compared with the delay when DIN changes 0.8 ns
before CLK (the latch's own setup rule). A DIN hold trial passes when DINQ
keeps the old value within 10 % of VDD while CLK is high.

Each figure is found by bisection to 5 ps in a fixed number of steps: 7
steps over 640 ps for setup and 6 over 320 ps for hold, offsets taken
between the source edges. The printed figure is the pin-to-pin offset of
the trial at the passing end of the last bracket, so each figure is at most
5 ps pessimistic. The CLK pin drives every latch gate and lags an input pin
by 50 to 100 ps after the same source edge, and this is included.

Testbench
---------

The bench (scripts/setup_hold_bench.tcl, `signoff sim
signoff/tinyreadpath.toml setup_hold --corner CORNER`) simulates colctl
alone: build/logic/colctl.spice, the transistor netlist that
scripts/v2spice.tcl writes from the synthesised cells, with the kit's
standard-cell SPICE and the corner's models from signoff's header. Every
input and CLK and SAE come through a kit buffer (tb_driver, sg13g2_buf_2)
from a 50 ps source ramp, as in the read benches.

Each output carries the gate charge that it moves on the column group and
50 um of Metal2 route at 0.2 fF/um (10 fF, scaled by the corner's wiring).
The gate charge was measured once by benches/colctl_loads.sp (`signoff sim
signoff/tinyreadpath.toml colctl_loads --corner tt` on commit 14557d2,
drawn leaves extracted, the others schematic, 1.0 CPU-minute), which
switches each control net of the real column group alone from an ideal
source and integrates the source's current over each edge. The larger
edge, rounded up, is the load:

======== =========== ===================================================
Net      Gate (fF)   Driven in the column group
======== =========== ===================================================
PRE_N    102         four precharge cells and the dummy pair's precharge
SEL_N0   21          colmux, column 0 (extracted)
SEL_N1   20          colmux, column 1
SEL_N2   19          colmux, column 2
SEL_N3   17          colmux, column 3
TSEL_N   21          colmux, dummy pair input
DWL      22          dummy pair stacks
WSEL0-3  5 each      one write driver each
DINQ     21          four write drivers
ZRST     25          cdu Z reset and equaliser (extracted)
SAEI     39          sa_latch tail and reset devices (extracted)
======== =========== ===================================================

The gate loads are fixed capacitors at every corner. The same run gave the
two edges of every net within 12 % of each other.

A trial starts from the operating point with CLK low and the inputs at the
old value, so the latches are open. The CLK source rises at 0.9 ns (the pin
at about 1.0 to 1.1 ns) and SAE 1.2 ns after it. A trial ends 1.2 ns after
the CLK source edge, before SAE rises, except for WE, whose trials run
1.8 ns to see SAEI fire or stay low. The references (every settled state
that a trial names, and DIN changing early) run the long window.

The cycles, with the other inputs low:

* COL0 and COL1 in reads (SEL_N) and in writes (WSEL), each between
  column 0 and column 1 or 2.
* WE between a read and a write of column 0 (SEL_N, ZRST, SAEI against
  WSEL).
* TM between a read of column 0 and a test read (SEL_N against TSEL_N and
  DWL).
* DIN in a write of column 0 (DINQ).

One ngspice session runs a corner: ten references, then each bisection as
a repeat loop in the control script, with `alter` on the source pulses and
a new `tran` for each trial, 192 transients in all. ngspice runs at the
project's reltol 1e-4 (gear) with a 10 ps step cap. A hand-run sweep of the
COL0 read setup trial at ss_cold with a 2 ps cap moved the pushed-out
SEL_N1 delay by less than 4 ps. scripts/setup_hold.tcl
writes the deck and reads the log; it judges every trial again from the
printed figures, stops on a missing or garbled figure and on a verdict that
differs from ngspice's, and replays each bisection (tests/setup_hold.test).

`make setup-hold` runs ss_cold (ss, 1.08 V, 0 C), ff_hot (ff, 1.32 V,
100 C) and tt, each under `time`, and writes the section below with
scripts/setup_hold_record.tcl, failed runs included. On commit 14557d2 the
whole target took 14.9 CPU-minutes (bash's `time`, user and system), each
corner under 5.5 minutes.

Results
-------

.. setup-hold results begin

Run: ``make setup-hold`` on commit 14557d2, one
``signoff sim signoff/tinyreadpath.toml setup_hold --corner CORNER -j 1``
a corner. Transistor netlist of the synthesised colctl, schematic level
(build/logic/colctl.spice with the kit's standard-cell SPICE).

Worst of both edges and every cycle, in ps:

======== ============== ============= ========= ============= ============ ========
Pin      Setup, ss_cold Setup, ff_hot Setup, tt Hold, ss_cold Hold, ff_hot Hold, tt
======== ============== ============= ========= ============= ============ ========
COL[1:0] 501            235           317       -36           -29          -31
WE       386            177           240       -36           -30          -31
TM       490            215           311       -36           -30          -31
DIN      126            63            86        -40           -29          -31
======== ============== ============= ========= ============= ============ ========

Corner ss_cold
--------------

===== ======================= ============= ============= ============ ============
Input Cycle                   Setup, 0 to 1 Setup, 1 to 0 Hold, 0 to 1 Hold, 1 to 0
===== ======================= ============= ============= ============ ============
COL0  read, column 0 or 1     501           402           -36          -112
COL1  read, column 0 or 2     496           417           -36          -112
COL0  write, column 0 or 1    440           241           -40          -111
COL1  write, column 0 or 2    435           256           -40          -111
WE    read or write, column 0 371           386           -36          -111
TM    read or test            490           287           -36          -108
DIN   write, column 0         61            126           -40          -111
===== ======================= ============= ============= ============ ============

Figures in ps, pin to pin. The run took 4.8 CPU-minutes.

Corner ff_hot
-------------

===== ======================= ============= ============= ============ ============
Input Cycle                   Setup, 0 to 1 Setup, 1 to 0 Hold, 0 to 1 Hold, 1 to 0
===== ======================= ============= ============= ============ ============
COL0  read, column 0 or 1     235           183           -30          -53
COL1  read, column 0 or 2     235           183           -30          -53
COL0  write, column 0 or 1    204           113           -29          -58
COL1  write, column 0 or 2    199           118           -29          -58
WE    read or write, column 0 170           177           -30          -58
TM    read or test            215           134           -30          -53
DIN   write, column 0         39            63            -29          -58
===== ======================= ============= ============= ============ ============

Figures in ps, pin to pin. The run took 4.6 CPU-minutes.

Corner tt
---------

===== ======================= ============= ============= ============ ============
Input Cycle                   Setup, 0 to 1 Setup, 1 to 0 Hold, 0 to 1 Hold, 1 to 0
===== ======================= ============= ============= ============ ============
COL0  read, column 0 or 1     317           251           -31          -71
COL1  read, column 0 or 2     317           256           -31          -71
COL0  write, column 0 or 1    281           151           -31          -71
COL1  write, column 0 or 2    276           161           -31          -71
WE    read or write, column 0 232           240           -31          -71
TM    read or test            311           177           -31          -72
DIN   write, column 0         45            86            -31          -71
===== ======================= ============= ============= ============ ============

Figures in ps, pin to pin. The run took 5.5 CPU-minutes.

.. setup-hold results end

Reading the results
-------------------

Every setup time is set by the delay rule, not by the latch. In the
ss_cold run, COL0 changing 501 ps before CLK makes SEL_N1 fall 534 ps
after CLK, so the path from the COL0 pin through the open latch and the
decode to SEL_N1 takes about 1.03 ns, against 488 ps from CLK with the
input settled. The same sum is 0.65 ns at tt (300 ps from CLK) and 0.46 ns
at ff_hot (210 ps). TM rising is held to the DWL delay, 289 ps from CLK at
ss_cold against 495 ps for TSEL_N, so its enable must arrive sooner.

The hold times are set by the latch, and they are equal within 5 ps for
every input, since every input has the same latch and driver. They are
negative at every corner: an input may change up to 29 ps before CLK rises
(rising edges, ff_hot) and the cycle still acts on the old value. The read
benches change the inputs 0.3 ns after CLK rises, so they meet the hold
times with margin and leave 3.7 ns of the 4 ns cycle against setup times
of at most 0.5 ns.

The setup and hold of a pin together span at most 465 ps (COL0 rising at
ss_cold), the time for which an input must be steady.
