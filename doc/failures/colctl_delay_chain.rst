Two delay taps cut the precharge short
======================================

With a second delay cell for the falling edge, PRE_N fell 0.84 ns after CLK
at ss_cold and left 1.34 ns of precharge against the 1.5 ns that the bitlines
need.

Fix: one delay cell serves both edges. At ss_cold precharge lasts about
1.55 ns and both break-before-make gaps stay positive.

Run: colctl netlist as kit transistors at all five corners.
