ZRST glitch after a write
=========================

Gating ZRST with the delayed clock made it drop briefly after a write,
because the WE latch opens as CLK falls, before the delayed clock falls.

Fix: ZRST is gated with CLK only. It sets together with the mux turning off,
and precharge still follows later.

Run: colctl netlist as kit transistors, write followed by read.
