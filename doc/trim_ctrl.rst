Trim controller
===============

trim_ctrl (rtl/trim_ctrl.sv) finds the trim code in test mode. While TM is
high, colctl routes the dummy pair to the sense core, and trim_ctrl runs a
4-step successive approximation on DOUT, MSB first. Each trial code is read
once with HALF asserted, which takes half a DAC step off the DAC's current,
and its bit is kept when the read comes out low. The search therefore ends
at the code nearest the flip point, within half a step, instead of up to a
whole step below it. The code is shown on FUSE with DONE for the tester to
blow into the fuses. Outside test mode TRIM passes FUSE_IN through and HALF
is low.

Every register works on the falling edge of CLK. Z integrates while CLK is
high and ZRST holds it while CLK is low, so a code change never puts charge
on Z during a read (R13 in doc/design_review.rst). TM is sampled on the
same edge, so TM may change at any time without moving TRIM while CLK is
high.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - Clock of the column group; every register takes the falling edge
   * - RST_N
     - in
     - Asynchronous reset, active low: idle, code 0, DONE low
   * - TM
     - in
     - Test mode, sampled at the falling edge
   * - DOUT
     - in
     - Decision of the read in the high phase just ended; must have settled
       by the falling edge
   * - FUSE_IN[3:0]
     - in
     - Fused code, static
   * - TRIM[3:0]
     - out
     - DAC code: the trial code in the search, the code found once done,
       FUSE_IN otherwise
   * - HALF
     - out
     - High during the search only
   * - FUSE[3:0]
     - out
     - The code register
   * - DONE
     - out
     - High from the end of the search until TM is seen low

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Use
   * - searching
     - 1
     - Search running, drives HALF
   * - found
     - 1
     - Search finished, drives DONE
   * - bit_index
     - 2
     - Bit under trial, 3 down to 0
   * - code
     - 4
     - Bits kept so far, drives FUSE

The trial code is code with the bit under trial set. At the falling edge on
which TM is first seen high, the search starts at bit 3 with code 0. Each
later falling edge keeps or drops the trial bit and moves to the next one,
and the fourth ends the search. A falling edge that sees TM low returns the
controller to idle and drops DONE, which also aborts a search. The code
register keeps its value, so FUSE still shows the result after TM falls.

Example
-------

With DOUT high when TRIM minus HALF/2 lies above the flip point, a flip
point of 5.3 steps gives the sequence below. Edge 0 is the falling edge on
which TM is first seen high, and DOUT at each edge comes from the read with
the TRIM shown just before it.

.. list-table::
   :header-rows: 1

   * - Falling edge
     - TRIM after the edge
     - HALF
     - DOUT at the next edge
     - Bit
   * - 0
     - 8 (7.5 with HALF)
     - 1
     - high
     - 3 dropped
   * - 1
     - 4 (3.5)
     - 1
     - low
     - 2 kept
   * - 2
     - 6 (5.5)
     - 1
     - high
     - 1 dropped
   * - 3
     - 5 (4.5)
     - 1
     - low
     - 0 kept
   * - 4
     - 5, DONE high
     - 0
     -
     -

A tester can stretch the high phase of the four read cycles, because
nothing moves before the falling edge.

Synthesis
---------

``make logic`` maps trim_ctrl to kit cells with the same Yosys recipe as
colctl (mk/logic.mk) and converts it to build/logic/trim_ctrl.spice with
scripts/v2spice.tcl. The recipe stops unless every flop is a kit reset flop
with RESET_B on RST_N, and no latch or unmapped cell is left.

Three parts are placed by hand in the RTL:

- The clock gate. The kit has rising-edge flops only, so the registers take
  CLK through one sg13g2_inv_1 and an sg13g2_lgcp_1, whose latch follows
  the enable (TM, or a search state still set) while CLK is high. In
  normal reads the gate is closed and only the inverter and the gate's
  input switch. Ungated, the eight flops and their clock inverters drew
  58.0 uA at tt in the current bench.
- One sg13g2_o21ai_1 for each code bit, Y = ~((DOUT | ~decide) & (decide |
  ~keep)), so DOUT, which settles late in the high phase, reaches each code
  flop through one gate. Yosys had mapped the keep-or-take choice as a
  shared enable three gates deep, and the flow missed setup by 0.24 ns at
  the slow corner (doc/failures/flow_dout_setup.rst).

The netlist has 52 cells, eight of them sg13g2_dfrbpq_1.

Testbench
---------

``tclsh scripts/logic_bench.tcl`` (the logic bench of
signoff/tinyreadpath.toml) runs benches/logic/logic_tb.sv in Icarus with
trim_ctrl, the RTL of colctl and the column, once with rtl/trim_ctrl.sv and
once with the gate netlist build/logic/trim_ctrl.v and the kit's Verilog
cell models. The column is the timed model of doc/model.rst with its tt
defaults, except that its systematic offsets are zero and HALF takes
exactly half of the 0.147 uA DAC step at Z, so the flip point of each
search is known: the bench sets the part's offset at Z to (7.5 - flip) x
0.147 uA. Row 0's word line follows CLK in the colctl cases only, so no
cell read leaves copy current behind before a search. The clock runs at
250 MHz, SAE rises 1.2 ns after CLK as in the read benches, and the pins
change 0.1 ns after the rising edge.

.. list-table::
   :header-rows: 1

   * - Case
     - Check
   * - Flip point from -0.475 to 15.475 steps, 0.05 apart (320 searches),
       each at least 0.025 steps from a decision level, where Z - ZB at the
       strobe is about 0.06 mV and the model's latch still decides before
       CLK falls
     - DONE at the fourth falling edge after the search starts, HALF high
       during the search, FUSE equal to TRIM, and the code within half a
       step of the flip point (clamped to 0 and 15)
   * - RST_N low with CLK high in a search, held over a falling edge
     - Idle at once, FUSE 0, and the next search correct
   * - TM low after two decisions
     - HALF held until the falling edge, then idle with DONE low
   * - TM raised and dropped 1.0 and 1.9 ns after the rising edge
     - The search as above
   * - Normal mode, FUSE_IN 0 to 15
     - TRIM equal to FUSE_IN, HALF and DONE low
   * - Every change of TRIM or HALF
     - CLK low, or RST_N low
   * - colctl: writes, reads and test reads of each column
     - While CLK is high, a read opens only SEL_N of its column, a test
       read opens TSEL_N and DWL, a write raises only its WSEL, ZRST is
       released in reads and test reads only, and SAEI follows SAE in reads
       and test reads only. While CLK is low, everything is off and PRE_N
       is low. Reads return the bits written.

benches/logic/reset_tb.sv asserts RST_N with CLK running, TM high and the
registers still unknown, and checks the ten output bits right after it, at
three falling edges under reset and at six after its release. It runs on
the RTL and the gates too.

The logic bench printed ``failures = 0`` and ``unknown_outputs = 0`` with the trim_ctrl of
commit 7d9444b (RTL and gate netlist in
Icarus 13.0, around the column model). With
tests/faults/trim_half_adds.patch applied to a copy, which shows the trial
code plus one during the search as if HALF added half a step, it printed
``failures = 566``. The bench takes about 15 s.

Icarus prints 68 lines of ``sorry: ifnone with an edge-sensitive path is
not supported`` for the kit's cell models. They come from the specify
blocks, which Icarus skips without -gspecify, and the compile succeeds, so
the gates run with zero delay.

Top level
---------

spice/tinyreadpath.spice places trim_ctrl beside colctl. It samples DOUT
from the latch and drives TRIM0-3 and HALF of the sense core, so RST_N,
FUSE_IN0-3, FUSE0-3 and DONE are pins of the macro and TRIM and HALF are
not. CLK reaches it at one sg13g2_inv_1, the clock gate's inverter. The
ungated version had eight flop clock inverters on CLK, which made the
bench's kit buf_2 drive a slower edge and opened the column-0 mux 0.10 ns
later at ss_cold and 100 C, until a buffer took them off CLK.

The whole-circuit benches of scripts/gen_benches.tcl hold RST_N low for
the first nanosecond, so the operating point starts trim_ctrl idle before
the first read at 4 ns. They drive TM low and FUSE_IN with code 4, where
the trim bench's search ends for the matched part. The model bench's read
keeps code 8, as the model's own reads do.

In read mode the gated trim_ctrl draws 5.4 uA at tt: the current bench
gave 510.9 uA in all against 503.6 uA before trim_ctrl was wired in.
Ungated, with its clock buffer, it drew 58.0 uA.

The selftrim bench (benches/selftrim.sp) runs the search on the whole top
level at tt. RST_N is pulsed at the start, TM is high, FUSE_IN holds 11
(every bit unlike the matched part's 4), and five test reads use the read
benches' strobe timing. scripts/post_selftrim.tcl prints DONE and the code
on FUSE at the end, failing on a pin between 30 and 70 % of VDD, and counts
the crossings of TRIM and HALF while CLK is high. The run gave the
decisions below, then ``done = 1``, ``code = 5`` and
``trim_changes_while_high = 0``, one step from the trim bench's matched
part, whose search on the sense core alone ends at 4.

.. list-table::
   :header-rows: 1

   * - Falling edge of CLK
     - TRIM
     - HALF
     - DOUT
   * - 6.14 ns
     - 11
     - 0
     - high
   * - 10.14 ns
     - 8
     - 1
     - high
   * - 14.14 ns
     - 4
     - 1
     - low
   * - 18.14 ns
     - 6
     - 1
     - high
   * - 22.14 ns
     - 5
     - 1
     - low

These figures come from ``signoff sim signoff/tinyreadpath.toml`` with the
four drawn leaves extracted (capacitance only): the ungated figures on the
working tree over commit d1e2440 and the gated current at tt with the
trim_ctrl of commit 7d9444b; the search above is from the CI run on a
clean clone of commit 61cdae9.
