Wrong reads that resolve after the word line falls
===================================================

The access and checkerboard measurements took each read's DOUT where the
word line falls. At ss_cold and 100 C, with the benches at mid-scale code 8,
two reads of 0 in the access bench had Z - ZB of only -3.8 and -3.7 mV at
the strobe, and the latch resolved them to 1 0.50 and 0.36 ns after the word
line fell. DOUT still held the previous 0 at the fall, so both reads were
counted correct, and the CI run on commit 95f3ae6 reported every read right
at that corner.

Cause: the set-reset latch holds DOUT until the next strobe, so a read's
result is what DOUT holds then, not at the word line's fall.

Fix: scripts/measure.tcl takes the bit where the next word line rises, or
at the end of the run, and tests/measure.test holds a late wrong read. The
read benches now run at the matched part's fused code 5, where every read
at ss_cold and 100 C resolves 0.10 to 0.13 ns before the word line falls
and holds (access at ss_cold on the wired top level, doc/charge_budget.rst).
