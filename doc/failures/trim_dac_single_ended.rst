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

Runs: trim_dac alone at every code, DC, tt, schematic; trim bench at tt
without mismatch at codes 0 and 15; trim bench at tt with 40 samples,
schematic.
