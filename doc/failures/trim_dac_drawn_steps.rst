Trim DAC steps uneven with the drawn leaves
===========================================

In the CI run on commit a94666d (trim, 40 samples, drawn leaves extracted)
the residual reached 10.1 uA and 36 of 40 samples missed 1.5 uA. The log of
each sample gives its code, its read-mode flip point at that code and its
untrimmed flip point at mid-scale (code 8 with HALF), so the input-referred
step per code follows from the two. It is not even:

============ ========= ===========================================
Found code   Samples   Step per code from the flip points (uA)
============ ========= ===========================================
0            18        0.32 to 0.59
3            7         0.75 to 0.81
5            2         0.62
7            6         1.9 to 3.4 (one code from mid-scale)
9 to 15      7         -0.37 to 0.49
============ ========= ===========================================

Near mid-scale one code moves the flip point by 2 to 3 uA, and above code 8
the codes barely move it, so the DAC is far from monotonic as simulated
with the drawn leaves. The trim bench predicted the step as 0.67 uA from
the schematic. 18 samples end at code 0, the bottom of the range: the
drawn core's systematic offset of about +2.6 uA (matched part, code 1) uses
up most of the range on one side.

At DC the drawn DAC is even. With the rin bench's fixture (cdu and
trim_dac extracted, Z and ZB held at VZREF through the reset switches, tt)
the operating point gives I(Z) - I(ZB) from -2.229 to +2.229 uA in sixteen
equal steps of 0.297 uA, the same as the schematic to the last digit, as a
capacitance-only extraction must. So the uneven steps arise in the
transient search and read of the trim bench: in how the extracted
capacitances on Z, ZB and the DAC's internal nodes settle after a code
change or a strobe, or in the latch, not in the DAC's static currents.

Cause: the steering switches carried each bit's source node between Z and
ZB. Drawn, those nodes are long Metal3 tracks that join the fingers of each
unit across the row: 14, 19, 26 and 32 fF for bits 0 to 3 in the
extraction, against about 11 fF of wiring on Z inside the DAC. Between the
release of ZRST and the strobe, Z and ZB rise together by about 75 mV (tt,
sample 9 of the CI run, traced in a deck made from the trim bench at codes 8
and 15). A capacitance that the code moves to one side converts that common
rise into a difference: 32 fF times 75 mV is 2.4 fC, more than the 1.9 fC
that seven codes of DAC current put on Z in the 0.9 ns before the strobe.
Above mid-scale the two cancel, so codes 8 to 15 barely moved the flip
point (sample 9: -5.4 uA at codes 8 and 12, -5.9 uA at 15). The same deck
with the wiring capacitance of the four source nodes deleted gave even steps
of 0.5 uA from code 0 to code 15 (-10.6, -6.6 and -2.6 uA at codes 0, 8 and
15). The schematic has no such wiring, so it showed no such steps.

First fix, kept in part: each bit has a unit on Z and an equal unit on ZB,
whose drains stay on their side, and a switch in each unit's source turns
one of the two on. Z and ZB then carry the same capacitance at every code.
Without a pull-down, a unit switched off kept its source floating, and it
fed its side from the source's charge for several ns: the first decision
after a code change was wrong (sample 7 at code 15 bisected to -0.125 uA
right after the change and to +4.125 uA in the next bisection at the same
code), so the search in test mode, which changes the code every cycle, went
wrong too.

Fix: each unit's source is driven by an inverter from VDD, so a unit that
is turned off has its source at VSS at once; a bit's Z and ZB copies switch
together, and their channel charges cancel on VBP. HALF uses four half
units in the same way (doc/failures/trim_dac_single_ended.rst). The leaf
stays DRC-clean and LVS-matched in signoff/sense_amp.toml.

Result, drawn leaves extracted, tt, trim bench (signoff sim, 8 samples and
the matched part): the matched part's search ends at code 5, with a nominal
residual of +0.125 uA (half a step is 0.21 uA) and -1.0 to +0.5 uA at the
four extremes. With mismatch, the six samples inside the DAC's range end
within -0.625 to +0.125 uA of zero at 1.2 V, 27 C, against -5.9 to +4.1 uA
before; the input step is 0.42 uA per code, the same above and below
mid-scale. Samples 1 and 6 (untrimmed +6.4 and +11.7 uA) lie outside the
range of +-3.2 uA and end at code 0. The residual at the extremes reaches
1.9 uA, and repeated bisections at 1.08 V, 0 C of sample 2 at its code gave
+2.06, -0.06 and +0.69 uA: at that corner the decision depends on the
previous ones by up to 1 uA (the Z and latch memory of the residual
budget, doc/offset_budget.rst), so the extremes are bisected to 0.5 uA.

In the 40-sample CI run on commit 95f3ae6 the residual reached 11.4 uA
(sample 40, untrimmed +15.4 uA) and 20 of 40 samples missed 1.5 uA,
against 36 of 40 before. Ten samples lie outside the range; the 30 inside
it end within -1.4 to +0.6 uA at 1.2 V and 27 C, and 12 of them miss
1.5 uA at an extreme (2.4 uA worst).

Status: the steps are even; the offset_residual row stays open
(signoff/pending) for the DAC's range against the untrimmed spread and
for the drift and memory at the extremes.
