Recorded sweeps outside CI
==========================

These runs are make targets that CI does not run (sweeps/sweeps.toml).
Each result below names its run; failures are kept here too.

Crossings of the ranges (make crossings)
----------------------------------------

The shortest benches of the CDU (rin, stability, startup) at three corners
that the specification's five do not hold: slow devices with fast passives
(ss_cold_bcs: ss, 1.08 V, 0 C, res and cap bcs), fast devices with slow
passives (ff_hot_wcs: ff, 1.32 V, 100 C, res and cap wcs), and fast and hot
at the low supply (ff_hot_lowv: ff, 1.08 V, 100 C, bcs). Drawn leaves
extracted.

============= ============ ============ ================= ============
Corner        Rin (ohm)    PM RGC (deg) PM others (deg)   Start-up (ns)
============= ============ ============ ================= ============
ss_cold_bcs   414          73.4         54.9              37.5
ff_hot_wcs    675          76.2         53.5              94.2
ff_hot_lowv   555          73.5         54.0              53.2
============= ============ ============ ================= ============

Every figure is inside the specification's rows. The first run of this
target, before the VZREF pull-up went from 4 to 12 uA, missed the other
loops' phase margin at the two fast corners (32.5 degrees at ff_hot_wcs,
32.8 at ff_hot_lowv: the VZREF buffer, doc/failures/vzref_loop_hot.rst);
the table is from the second run, on the final sizes.

Solid data, then the opposite value (make solid-read)
-----------------------------------------------------

One hundred reads of 1 from row 0 of column 0, then one read of 0 from row
1, the other columns holding opposite data (R2), drawn leaves extracted,
read benches' tolerance (reltol 1e-3):

========= ================ ======================= =====================
Corner    Every read right  Last read (0): access   Worst precharge error
========= ================ ======================= =====================
tt        yes              1.586 ns                35.1 mV
ss_cold   yes              1.844 ns                33.3 mV
========= ================ ======================= =====================

The read of 0 after 100 reads of 1 is no slower than the reads of 0 of the
access bench at the same corners (1.59 ns at tt, 0 C; 1.88 ns at ss_cold,
0 C), so the long run of one value leaves no memory that the next read
has to overcome. This run was made before the VZREF pull-up change.

Forty trim samples at reltol 1e-4 (make trim-precise)
-----------------------------------------------------

Not run for this version: about 110 CPU-minutes. Eight samples were run at
both tolerances for doc/ci_time.rst.
