Test mode and read mode saw different offsets
=============================================

Without mismatch, the trim bench at tt found an untrimmed flip point of
+0.125 uA in read mode, yet the search in test mode ended at code 6 and left
-1.625 uA at 1.2 V, 27 C and -1.5 uA at the four extremes. With a DAC step
of about 1.2 uA, test mode read its offset at least 1.2 uA higher than read
mode did.

We bisected the flip point at code 8 with HALF set in both modes, on the
trim bench deck with extra current sources on the dummy lines, and changed
one thing at a time. All runs are at tt, without mismatch, on the
schematic, with a bisection step of 0.25 uA.

.. list-table::
   :header-rows: 1

   * - Case
     - Flip point (uA)
   * - read mode, bench currents always on (the old bench)
     - +0.125
   * - read mode, bench currents from the mux opening
     - +1.375
   * - read mode, bench currents from word-line rise (cycle start + 0.1 ns)
     - +0.375
   * - test mode, dummy stacks, DWL with the mux (the old bench)
     - +1.875
   * - test mode, dummy stacks, DWL held high
     - +0.125
   * - test mode, dummy stacks off, bench currents on the dummy lines, always on
     - -0.125
   * - the same, from the mux opening
     - +1.375
   * - the same, from word-line rise
     - +0.375
   * - test mode, dummy stacks, DWL from the cycle start as colctl drives it
     - +1.625

The dummy lines and the mux's fifth pair give the same flip point as BL0
whenever they carry the same currents, so the path is not the cause. The
CDU turns a common-mode start transient into a differential one: the
longer a line droops before the mux opens, the lower the flip point, by
about 1 uA between a start at the mux and a steady current. The old bench
differed in both modes. Its bench currents kept drawing from BL0 during
precharge, which no cell does, and its DWL rose with the mux, while colctl
raises DWL with the clock, as a word line rises.

With both timings fixed, test mode still read 1.25 uA high. The remaining
part is the charge that the DWL edge puts on the dummy lines through the
stack's upper device (0.8 um by 5.6 um). A short switch (2 um by 0.13 um)
over a long current device overshot the other way (-1.125 uA), because the
middle node then charges from the dummy line at turn-on. The flip point
rises with the length of the switch device, and an upper device of 2.8 um
over a lower one of 8.3 um (11.3 uA at VCL, as before) gives +0.375 uA, the
read-mode figure. A 1.4 um switch gives +0.125 uA.

Fix: the bench currents on BL0/BLB0 flow from 0.1 ns after the cycle start
to its end, as a cell's read current, and DWL rises with the cycle start.
The dummy stacks are 0.8/2.8 um over 0.8/8.3 um. The sigma of the pair's
current difference is about 0.08 uA from the kit's coefficients. Note that
the match holds at the trim condition (tt, 1.2 V, 27 C), where the search
runs; the stacks were not tuned at the other corners.

After the fix, at code 8 with HALF set, consecutive test-mode decisions
alternate (0, 1, 0, 1), so the test-mode flip point is within the latch
memory of zero (latch_memory.rst, about 0.5 uA), and the read-mode one is
+0.375 uA. The search then picks code 7 or code 8 by the history of the
latch, and the matched run picked code 8: untrimmed +0.375 uA, nominal
residual +1.125 uA, +1.0 to +1.5 uA at the extremes. That is the memory
term of the residual budget (doc/offset_budget.rst), not a difference of
the modes.

Runs: trim bench at tt without mismatch, before and after, schematic;
diagnostic decks made from the trim bench with the cases above, tt,
schematic; the stack current of each dummy geometry at 0.95 V, tt.
