Precharge limited by the VPRE source
====================================

The precharge stage was first judged against an ideal VPRE behind 1 kohm.
A written bitline then ended 10 to 31 mV away from the source 1.5 ns after
PRE_N, at every corner, although it was within 6 mV of the VPRE pin itself.
1 kohm against about 330 fF of bitline pair is a 0.33 ns time constant, and
the PMOS has only about 0.8 V of gate drive with body effect. Widening the
devices from 8 um to 24 um helped little.

Fix: the precharge devices stay at 12 um (equaliser 4 um) and the VPRE
buffer in the CDU is sized for a low output resistance, because four bitline
pairs recover from that one rail every cycle (see the next note).

Run: block decks on precharge with a 150 fF column, all five corners, schematic.
