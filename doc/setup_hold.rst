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
signoff/tinyreadpath.toml colctl_loads --corner tt`, drawn leaves
extracted, the others schematic), which switches each control net of the
real column group alone from an ideal source and integrates the source's
current over each edge. The larger edge, rounded up, is the load:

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
project's reltol 1e-4 (gear) with a 10 ps step cap. scripts/setup_hold.tcl
writes the deck and reads the log; it judges every trial again from the
printed figures, stops on a missing or garbled figure and on a verdict that
differs from ngspice's, and replays each bisection (tests/setup_hold.test).

`make setup-hold` runs ss_cold (ss, 1.08 V, 0 C), ff_hot (ff, 1.32 V,
100 C) and tt, each under `time`, and writes the section below with
scripts/setup_hold_record.tcl, failed runs included.

Results
-------

.. setup-hold results begin

.. setup-hold results end
