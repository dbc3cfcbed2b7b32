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

Cause: not found yet.

Status: open; the offset_residual row stays in signoff/pending with the
CI figure.
