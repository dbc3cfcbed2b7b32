Single-ended trim DAC drifted with its code
===========================================

In the 40-sample trim run of commit 54d03d5, samples with codes 3 to 5
moved by up to 4.1 uA at an extreme and sample 10 (code 1) by 6.1 uA, while
codes 6 to 9 moved by 1.9 uA at most (trim_residual.rst). That DAC steered
each PMOS unit between Z and a dump into VZREF, against a fixed NMOS sink
of eight units on Z. Any drift of the PMOS units against the NMOS sink then
appeared at Z alone, scaled by the distance from mid-scale, and the dump
current into the VZREF buffer changed with the code.

Fix: the DAC is differential. Every unit (0.4 um by 6 um, 0.15 uA from the
VBP diode's density, gm/Id about 9 /V) is steered to Z when its bit is set
and to ZB otherwise, and equal NMOS sinks of eight units sit on Z and ZB, so
Z - ZB is (2 code - 15) units and the sum into Z and ZB does not depend on
the code (within 7 nA at 1.2 V, 27 C). HALF moves one of two half units
from Z to ZB, which is half a code step. VZREF is no longer a port. A unit
drift between the PMOS and NMOS sides is now common mode.

The input step is 0.667 uA, so the range is about 5 uA on either side of
the untrimmed point, which covers the systematic offset plus 3.5 times the
1.2 uA sigma of doc/offset_budget.rst.

In the 40-sample run on commit ec45210 the flip point moved from its
nominal value by 1.09 uA on average (2.88 uA at most, sample 13) for codes
0 to 3 and 12 to 15, and by 0.85 uA on average (1.88 uA at most) for codes
4 to 11. Two samples with the same code and untrimmed point (3 and 13,
code 1, +4.6 uA) moved by 0.5 and 2.75 uA, so most of the remaining drift
belongs to the CDU's mismatch and not to the DAC. The unit follows IBIAS,
not the gm of the copies, which the budget counts as drift.

At 100 C the remaining drift has the sign of the correction in almost
every sample (untrimmed -5.3 uA moved by +1.6 uA, +4.6 uA by -0.6 to
-2.9 uA), as expected when the CDU's gm falls and the unit does not. A
copy device (8 um by 0.2 um at 23 uA, drain 0.25 V below VDD) loses 10 %
of its gm from 27 C to 100 C. We tried a unit bias from two replicas of
the copy device whose gates differ by 60 mV across a resistor of rppd and
rhigh in series, keeping only the extra current (gm times 60 mV). The unit
then fell by 5 % to 100 C, but it moved by -13 % and +12 % at 1.08 V and
1.32 V, because the second replica's drain follows VDD while the first
one's does not, and its 0.2 um length gives it little output resistance.
That is worse than today's bias, so it was not kept. A replica needs its
drain held at the first one's level, for example by a cascode, and that
does not fit under 1.08 V with two gate-source drops.

Runs: trim_dac alone at every code, DC, tt, schematic; the replica bias
with trim_dac and one copy device, DC, tt at 0, 27 and 100 C and at
1.08, 1.2 and 1.32 V; trim bench at tt
without mismatch at codes 0 and 15; trim bench at tt with 40 samples,
schematic.
