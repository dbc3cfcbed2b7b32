Reads after a read of the same value
====================================

With a checkerboard in the array and no write between reads (the sequence
that now opens the access bench), a read of 1 right after a read of 1 reached the
strobe with much less Z - ZB than a read of 1 after a 0. At ss, 1.08 V and
100 C, with the drawn leaves extracted and the fuses at code 5:

===================== ====================
Read                  Z - ZB at the strobe
===================== ====================
1 after a 0           +14.2 to +14.8 mV
1 after a 1           +4.5 to +7.0 mV
0 after a 0           -11.9 to -12.2 mV
0 after a 1           -20.4 to -21.2 mV
===================== ====================

Every read was still right in that run, the weakest by a few millivolts.
With gear integration at reltol 1e-4 and a 20 ps step the weakest read of
1 had +3.0 mV. The previous decision moved the next read by about 4.5 mV
against itself.

Cause
-----

The StrongARM's reset devices M7 and M8 were 0.3 um wide. Besides OUTM or
OUTP they recharge XP or XN through M3 and M4, and the tail through the
input pair, so the output that fell in the last decision came back very
slowly. After a decision of 1, OUTM was still at 0.62 V half a nanosecond
before the next word line rose, with XN at 0.23 V and XP at 0.52 V. These
nodes were still moving while Z and ZB integrated and coupled into them
through the input pair's gate-drain capacitance, so that Z - ZB was
already -3.4 mV during the reset after a 1 and about 0 after a 0. At the
next strobe XP and XN still differed by 15 mV, which leans the
regeneration toward the opposite decision as well.

Fix
---

M7 and M8 are 1 um, so both outputs, and XP and XN behind them, are back
at their reset level before the next strobe. At the same corner and code
the reads of 1 now have +8.4 to +10.9 mV and the reads of 0 -15.6 to
-17.6 mV, and a read depends on the one before by about 1.5 mV (3.5 mV at
tt and 100 C), which we have not traced further. The drawn latch keeps its
area (831 um2), DRC and LVS.

With the memory gone, the matched part's search ends at code 4 instead of
5, at reltol 1e-3 and at 1e-4, and the read benches now hold code 4. At
ss_cold and 100 C the reads of 1 then have +6.0 to +8.6 mV and the reads of
0 -18.0 to -20.0 mV.

The latch alone in the model bench's deck, where every trial follows a
decision of the other sign, is slower at small inputs than before (at
ss_cold, 0.74 to 0.81 ns at 2 mV against 0.50 to 0.53 ns, 0.41 to 0.45 ns
at 20 mV against 0.37 to 0.42 ns). The old figures were helped by the
memory, which favoured the opposite of the last decision.

Not kept:

- XP and XN precharged to VDD by two more 1 um PMOS: the memory went as
  well, but DOUT came 0.14 ns later (2.02 against 1.88 ns after the word
  line), past the word line's fall.
- A transmission gate between XP and XN during the reset, with M7 and M8
  at 1 um: no change beyond 0.3 mV.
- An equaliser of Z and ZB twice as wide: the difference at the release
  no longer depended on the last read (0.07 mV against 0.6 mV), but Z - ZB
  at the strobe did as before.

Runs: that sequence, in a deck of its own at first, at ss_cold and 100 C with the read benches'
settings, and once with gear, reltol 1e-4 and a 20 ps step, on the working
tree over commit 80900c1 before the change; its first eight reads with
probes on the latch and CDU nodes, with each variant above edited into
the extracted netlist, at 100 C and for three of them at 0 C; after the
change, the same deck at every corner at 0 and 100 C, `signoff run
signoff/sense_amp.toml`, the trim bench's matched part (`--samples 0`,
also with TRIM_PRECISE=1), and the model bench at every corner; all with
the drawn leaves extracted.
