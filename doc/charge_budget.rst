Charge budget at the strobe
===========================

The read is a charge budget, not a settling target: the cell current,
copied into Z and ZB, must leave enough Z - ZB at the one fixed strobe for
the latch to decide before the word line falls. The strobe comes 1.2 ns
after CLK (SAEI crosses VDD/2 1.33 to 1.43 ns after the word line); the
word line is high for 2 ns.

What the column gives
---------------------

Z - ZB at the SAEI crossing, from the access bench with the four drawn
leaves extracted (capacitance only), at the trim code 8 that the benches
hold. The first column is the least of the reads of 1, the second the
least in magnitude of the reads of 0; DOUT settling is counted from the
word-line rise to the word line's fall.

============== ============ ============ =================================
Corner, temp   Reads of 1   Reads of 0   DOUT before the word line falls
============== ============ ============ =================================
tt, 0 C        +52.8 mV     -36.0 mV     0.45 ns (read of 0)
ss_cold, 0 C   +23.2 mV     -13.1 mV     0.18 ns (read of 0)
ss_cold, 100 C +16.8 mV     -7.2 mV      0.10 ns (read of 0)
sf_hot, 0 C    +35.6 mV     -21.7 mV     0.26 ns (read of 0)
sf_hot, 100 C  +20.6 mV     -10.9 mV     0.20 ns (read of 0)
============== ============ ============ =================================

The reads of 1 and 0 differ by a common +5 to +8 mV: the untrimmed
systematic offset of the drawn CDU and DAC at mid-scale, which the trim
search of a real part removes (the matched part's search ended at code 1
or 2 with the steering DAC, and ends at code 5 with the source-switched
one; trim bench at tt with `--samples 0`). The signal itself, half the
difference, is 12 mV at ss_cold and 100 C and 45 mV at tt and 0 C.

What the latch needs
--------------------

The extracted sa_latch alone at ss_cold (1.08 V, 0 C), with ideal inputs
at a 0.72 V common mode and a 50 ps strobe, takes 292 to 359 ps from the
strobe to DOUT for 15 to 25 mV, and its offset lies between 0 and +5 mV
at tt and 100 C (doc/failures/latch_drawn_offset.rst). Below about 10 mV
the decision time grows with the logarithm of the input; at -7.2 mV in the
column it took 0.46 ns.

Margin
------

Every read of the access bench reads its value, and the checkerboard reads
80 of 80 bits at every corner with the drawn leaves (CI run on commit
7271fac). The tightest reads are at ss_cold and 100 C: the reads of 0
settle 0.10 ns before the word line falls, short of the 0.2 ns target, and
the first read of the bench, a 1 right after start-up, settles 1.991 ns
after the word line rises, as the word line falls; it sets the access
time of that corner. At mid-scale the systematic offset
takes 5 mV of the 12 mV there.

In the CI run on commit 95f3ae6, with the source-switched DAC, the reads
of 0 at ss_cold and 100 C settle 1.888 to 1.928 ns after the word line
rises, 0.07 to 0.11 ns before it falls, and every read and all 80
checkerboard bits were counted correct at every corner; two of those reads
were in fact wrong, as the next paragraphs show. The first read of the bench
no longer changes DOUT there, so it gives no access time.

The read benches now run at the fused code 5 of the matched part, which
trim_ctrl passes from FUSE_IN to the DAC. At ss_cold and 100 C the reads of
0 settle 1.880 to 1.905 ns after the word line rises, 0.10 to 0.13 ns
before it falls, with Z - ZB at the strobe between -10.7 and -21.7 mV, and
the reads of 1 have +4.4 to +12.3 mV. The worst access there is 1.913 ns
(a read of 1 after a write), against 1.928 ns at code 8. At 0 C the
worst is 1.855 ns. Every DOUT still holds its value 1.5 ns after the word
line falls.

At code 8 the same corner misreads twice in the access deck of commit
d1e2440. In the reads of 0 at 24 and 32 ns, each after a read of 0, Z - ZB
is only -3.8 and -3.7 mV at the strobe, the latch resolves late, and DOUT
rises to 1 0.50 and 0.36 ns after the word line falls. The access
measurement sampled DOUT at the word-line fall, so it counted both reads
as correct; it now takes DOUT where the next word line rises
(doc/failures/late_wrong_read.rst).

Runs for the two paragraphs above: `signoff sim signoff/tinyreadpath.toml
access --corner ss_cold`, drawn leaves extracted, on commit d1e2440 (code
8, 100 C) and on the working tree over it with trim_ctrl wired in (code 5).

Runs: access at tt, ss_cold and sf_hot (0 and 100 C), extracted leaves,
reltol 1e-3; checkerboard at ss_cold, extracted; the latch alone,
extracted, at ss_cold; all on commit 55539b4 or its working tree.

With trim_ctrl's clock gate and the read benches' trapezoidal integration
(CI run on a clean clone of commit cbc155f, drawn leaves extracted), the
worst access at ss_cold is 1.933 ns at 0 C and 1.937 ns at 100 C, a read of
1 right after a write of 0, which settles 0.01 ns before the word line
falls. Every read of the access and checkerboard benches is correct at
every corner with the bit taken where the next word line rises.
