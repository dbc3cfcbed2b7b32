VZREF buffer loop short of phase margin with the drawn wiring
=============================================================

With the four leaves drawn and extracted, the VZREF buffer loop had 47.4
degrees of phase margin at tt, against 52.2 on the schematic, and after a
larger Miller capacitor (CCZ 0.6 to 0.86 pF) still 30.6 degrees at ff_hot
and 48.6 at sf_hot, where the VPRE shunt loop was also at 49.5 degrees.
The buffer's output stage ran at 4 uA from the pull-up MZB, and the
extracted wiring on VZREF (the Z reset switches, the dummy reset and the
track to the latch side) put its output pole close to the crossover.

Tried at ff_hot on the extracted leaves:

=============================== ==================== =====================
Change                          VZREF loop, ff_hot   Least loop, ff_hot
=============================== ==================== =====================
CCZ 0.86 pF (kept)              30.6 degrees         30.6 degrees
CCZ 1.7 pF                      37.1 degrees         37.1 degrees
CLZ halved to 0.04 pF           32.2 degrees         32.2 degrees
MZB 8 uA                        50.9 degrees         50.9 degrees
MZB 12 uA (kept)                58.0 degrees         52.3 (shunt P)
=============================== ==================== =====================

Fix: the pull-up MZB is 12 um (12 uA), and the VPRE clamp diode MDR is
0.7 um, which lowers the VPRE shunt loop's gain (52.5 degrees at tt). With
both, the least phase margin of the other loops is 52.3 degrees at ff_hot
and 54.3 at sf_hot. The supply current rises by 8 uA.

Runs: stability at tt, ff_hot and sf_hot, extracted leaves, for each
change; stability at all five corners before the fix.
