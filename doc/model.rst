Column model
============

The column model (``model/*.sv``) is a timed real-number SystemVerilog model of
the column group that runs in Icarus. It follows one read from CLK to DOUT
with a handful of equations, and takes every number in them from block runs
at the corner in question. We use it for records that are too long for
transistor runs, such as the trim code over the whole DAC range, and the
logic bench of trim_ctrl and colctl runs around it.

Structure and equations
-----------------------

================= ======================================================================
Module            What it does
================= ======================================================================
colctl_timing     Latches COL, WE, TM and DIN while CLK is low and drives PRE_N,
                  SEL_N, TSEL_N, DWL, WSEL, ZRST and SAEI with their delays from CLK
                  (SAEI from SAE).
cell_array        Sixteen rows of four cells. A cell holding 0 draws READ_CURRENT
                  from BL while its word line is high, a cell holding 1 from BLB. A
                  write takes DINQ where WL and WSEL start to overlap.
cdu               Mux and CDU, differential part (below).
trim_dac          (TRIM - 7.5) x DAC_STEP into Z, less HALF_STEP with HALF.
z_nodes           Z and ZB held at Z_REFERENCE while ZRST is high, integrated with
                  opposite signs while it is low.
sa_latch          Decides on z - zb - LATCH_OFFSET at the rising SAEI, with a delay
                  that grows with the logarithm of a small input.
column            The top, with the part's mismatch as a current into Z (offset).
================= ======================================================================

For one column, with q the charge that the cell has drawn from a bitline and
the CDU has not yet put back:

- dq/dt = i_cell - i_in, with q = 0 while PRE_N is low;
- i_in = q / INPUT_TAU once INPUT_DELAY has passed after the mux input opens,
  and 0 before;
- the copy devices and the NMOS mirror follow in two equal stages,
  MIRROR_TAU dc/dt = GAIN (i_in,BLB - i_in,BL) - c and MIRROR_TAU di_z/dt =
  c - i_z;
- C_Z dz/dt = i_z + i_dac + Z_OFFSET + offset and dzb/dt = -dz/dt while ZRST
  is low;
- DOUT changes to sign(z - zb - LATCH_OFFSET) at ``DELAY_edge + LATCH_TAU
  ln(10 mV / |z - zb - LATCH_OFFSET|)`` after SAEI rises, unless SAEI falls
  first.

The CDU and Z step at 5 ps and rest while precharge or the Z reset holds
them, so a test read starts from the same state as a read.

Parameters from block runs
--------------------------

The model bench (scripts/model_bench.tcl, a command bench of
signoff/tinyreadpath.toml) runs four decks at each corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the four drawn leaves are their
capacitance-only extraction and the rest is schematic:

- CDU deck: the sense core with column 0, driven by colctl's transistors,
  with bench currents on BL0 and BLB0 in place of the cells. A cell held at
  VPRE on both bitlines gives READ_CURRENT, and the bench currents are that
  current, switched with the row driver's word line. It reads a 0 and a 1,
  then takes half a cell current on both lines, alone and with 2 uA injected
  into Z. The injection gives Z_CAPACITANCE, the balanced read gives
  Z_OFFSET at the strobe, and the difference of the two reads is fitted by
  the CDU equations above for INPUT_DELAY, INPUT_TAU and MIRROR_TAU. The
  colctl delays and the bench timing of the word line and SAE against CLK
  come from the same run.
- Gain deck: operating points with Z and ZB held at VZREF by sources. GAIN is
  the change of the current into Z when the cell current moves from BL0 to
  BLB0, and DAC_STEP and HALF_STEP are the changes at code 9 and with HALF.
- Latch deck: sa_latch alone, its inputs through 2 kohm onto Z_CAPACITANCE
  at the common mode of Z at the strobe, its strobe through colctl's gates,
  strobes 4 ns apart. The offset is bisected to 0.16 mV, and the delays at
  2, 6 and 20 mV beyond it give the edge delays and LATCH_TAU by least
  squares.
- One transistor read (benches/model_read.sp, the whole top level with the
  fuses at mid-scale code 8): reads of 0, 1 and 0 on column 0. The model
  runs the same reads (benches/model/read.sv), and access_error_pct is the
  larger difference of the access times of reads 1 and 2. The first read
  follows start-up, where DOUT holds whatever the operating point gave it,
  so it is left out.

Parameters from the model bench at each corner in the CI run on a clean
clone of commit 61cdae9 (`signoff run signoff/tinyreadpath.toml`), drawn
leaves extracted:

================ ========= ========= ========= ========= =========
Parameter        tt        ss_cold   ff_hot    sf_hot    fs_cold
================ ========= ========= ========= ========= =========
READ_CURRENT     21.76 uA  14.01 uA  25.81 uA  12.75 uA  20.46 uA
GAIN             0.438     0.433     0.448     0.452     0.434
INPUT_DELAY      0.225 ns  0.225 ns  0.200 ns  0.175 ns  0.225 ns
INPUT_TAU        0.25 ns   0.30 ns   0.20 ns   0.25 ns   0.25 ns
MIRROR_TAU       0.35 ns   0.35 ns   0.45 ns   0.50 ns   0.35 ns
Z_CAPACITANCE    110 fF    122 fF    100 fF    106 fF    110 fF
Z_REFERENCE      0.658 V   0.652 V   0.705 V   0.577 V   0.613 V
Z_OFFSET         0.409 uA  0.287 uA  0.335 uA  0.148 uA  0.351 uA
DAC_STEP         0.147 uA  0.128 uA  0.166 uA  0.147 uA  0.140 uA
HALF_STEP        0.074 uA  0.065 uA  0.083 uA  0.074 uA  0.071 uA
LATCH_OFFSET     0.08 mV   -0.08 mV  -0.70 mV  -0.23 mV  0.08 mV
LATCH_RISE       0.276 ns  0.532 ns  0.177 ns  0.391 ns  0.382 ns
LATCH_FALL       0.299 ns  0.524 ns  0.177 ns  0.420 ns  0.389 ns
LATCH_TAU        48 ps     148 ps    26 ps     64 ps     84 ps
SELECT_ON        0.274 ns  0.429 ns  0.197 ns  0.345 ns  0.346 ns
STROBE_ON        0.180 ns  0.288 ns  0.138 ns  0.236 ns  0.227 ns
Fit of Z - ZB    1.6 mV    0.7 mV    1.8 mV    0.8 mV    1.3 mV
================ ========= ========= ========= ========= =========

The last row is the RMS error of the CDU fit over the window from the Z
release to the strobe, where Z - ZB grows to about 90 mV. The three CDU time
constants trade against each other in that window, so the fitted values
move from corner to corner more than the circuit does. They describe the
read's response up to the strobe, not the poles of the CDU. The latch offset
is within one bisection step (0.16 mV) of zero at tt, ss_cold and fs_cold.
Each latch trial follows a decision of the other sign, and the latch keeps
nothing of it since its reset devices were widened
(doc/failures/latch_reset_memory.rst); before, that memory helped every
trial, and LATCH_TAU at ss_cold was 51 ps instead of 148 ps.

Agreement with the transistors
------------------------------

Same CI run, access times from the word line's rise to DOUT of the read
(a read of 1 after a 0 or a read of 0 after a 1) whose error is the larger:

========= ================= ================= ======
Corner    Model             Transistors       Error
========= ================= ================= ======
tt        1.5366 ns         1.5754 ns         2.46 %
ss_cold   1.8057 ns         1.8262 ns         1.12 %
ff_hot    1.4503 ns         1.4980 ns         3.19 %
sf_hot    1.7842 ns         1.8283 ns         2.41 %
fs_cold   1.6644 ns         1.7452 ns         4.63 %
========= ================= ================= ======

The specification allows 10 %. The model is slightly fast at every corner;
the transistor read runs with trapezoidal integration since commit
b4a6301, which moved it by up to 0.03 ns against the gear runs on
738aee7. The five runs took 8.7 CPU-minutes in that CI run, most of it in
the transistor read. With the leaves as schematics (`--schematic`, commit
b4a6301, before the latch change) the errors were 1.6 to 5.1 %.

Records
-------

`make model-records` runs the model bench at tt and then two records on its
parameters (scripts/model_records.tcl). Results from `make model-records`
on the working tree over commit 61cdae9, whose circuits and decks are
those of that commit:

- Trim code against the part's offset (benches/model/trim_record.sv, the
  column model with trim_ctrl's RTL, offsets from -4 to +4 uA referred to
  the CDU input in 0.05 uA steps). The code falls by one every 0.34 uA
  (DAC_STEP over GAIN), in steps of six or seven points, from 15 below
  -3.25 uA to 0 from +1.45 uA. The range is off centre by the systematic
  offset (Z_OFFSET over GAIN, 0.9 uA) that the trim removes, and a part
  without mismatch ends at code 5, one step from the trim bench's matched
  part (4).
- Access time against the cell's read current (benches/model/access_record.sv,
  2 to 30 uA at code 8). Reads of 1 take 1.594 ns at 4 uA and 1.523 ns at
  30 uA, reads of 0 1.784 ns at 4 uA and 1.558 ns at 30 uA. At 2 uA the read
  of 0 fails: the untrimmed systematic offset at code 8 outweighs the cell.

What the model leaves out
-------------------------

The model has no mismatch other than the offset it is given, no
common-mode behaviour of Z (the latch deck runs at Z's common mode at the
strobe instead), no limit on the swing of Z, and no kickback of the latch
into Z, and a read does not depend on the one before it (about 1.5 mV at
ss_cold and 100 C on the transistors). Its CDU takes the dummy pair's two
currents as equal. Writes are
logic only. These parts are judged on the transistors by the access,
checkerboard and trim benches.
