Latch decision remembered the previous one
==========================================

The first 40-sample trim run gave untrimmed offsets bunched at 0.125,
1.875, 3.875 and 6.125 uA, a bisection landing on the same step again and
again. A test on the trim bench without mismatch showed why: a small input
current read after a large positive one and after a large negative one gave
opposite decisions from -1 uA to +1 uA. The difference Z - ZB at the strobe
moved by only 3.7 mV with the history, while the latch threshold moved by
more than 10 mV. In the set-reset stage, OUTM and OUTP drove the upper
transistor of each NAND stack. Whether the channel of that transistor was
connected to ground depended on the state of the set-reset latch, so OUTM
and OUTP carried different capacitance after a 1 than after a 0, and the
regeneration leaned toward the previous decision.

Fix: the NMOS driven by OUTM (and by OUTP) sits at the foot of its stack,
with its source on VSS, so its gate capacitance no longer depends on the
latch state. The same test then gave one threshold between -0.5 and
+0.5 uA for either history. Precharging the internal nodes XP and XN as
well removed the memory too, but cost 70 ps at ss_cold, so it was not kept.
The 3.7 mV that Z - ZB keeps from the previous cycle (about 0.5 uA at the
input) is still there.

Runs: trim bench deck at tt without mismatch, with alternating large and
small bench currents; the latch alone at ss_cold for the delay; all on the
schematic.
