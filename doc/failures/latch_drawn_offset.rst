Offset of the drawn latch
=========================

With the four drawn leaves simulated as extracted (capacitance only), the
access bench at tt and 100 C read a 0 as 1: the second of four reads of 0,
whose Z - ZB was -18 mV at the strobe, and from then on every other read of
0 flipped DOUT the wrong way. The checkerboard at ss_cold read 64 of 80 bits.
The schematic read every bit of both benches.

The extracted sa_latch alone, driven by ideal sources at a 0.68 V common
mode with a 50 ps strobe at tt and 100 C, decided 1 for every input above
-30 mV, while its schematic flips between 0 and +5 mV. In the extracted
netlist the strobe SAE couples 1.40 fF into OUTP and 0.97 fF into OUTM, and
OUTP and OUTM see different wiring capacitance to XN, XP and the set-reset
inputs (1.28 against 1.71 fF, 2.06 against 1.85 fF). The regeneration
nodes started the decision from different kicks. In the layout script only
the input pair was a quiet pair, so OUTM, OUTP, XP and XN took tracks by
stub count, next to whatever switched beside them.

Fix: OUTM and OUTP, and XP and XN, are quiet pairs of the latch as well.
Each pair takes the tracks nearest its row, swaps sides from one channel to
the next, and keeps switching tracks such as SAE away from one side alone.
The extracted latch alone now flips between 0 and +5 mV after a positive
and between +5 and +10 mV after a negative decision. DRC and LVS of
signoff/sense_amp.toml pass.

Runs: access at tt (0 and 100 C) and checkerboard at ss_cold, extracted
leaves, before the fix; the latch alone, schematic and extracted before and
after, with inputs from -40 to +40 mV, each after a +60 and a -60 mV
decision; signoff run of signoff/sense_amp.toml after the fix.
