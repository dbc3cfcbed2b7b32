Residual offset after trim above 1.5 uA
=======================================

With the latch fix in place, the 40-sample trim run at tt still leaves
residuals of 0.375 to 6.25 uA, 22 of 40 samples above the specification's
1.5 uA. Two effects show in the flip points that the bench prints.

The test-mode search cancels the offset seen through the dummy pair and the
fifth mux pair, while the residual is measured in read mode on column 0.
For some samples the two differ by more than 2 uA at 1.2 V and 27 C
(sample 6: -3.375 uA untrimmed, code 8, -2.625 uA at the found code),
although the code steps by about 1.3 uA at the input. The dummy pair was
sized for 0.15 uA of mismatch, so the difference comes from the paths that
the two modes do not share (the mux pairs and the bitline and replica
loads) or from a common-mode dependence of the CDU offset, since the dummy
stacks and the bench sources do not carry the same common-mode current.
Neither has been separated yet.

Far from mid-scale the DAC current follows the supply and temperature.
Sample 10 needed code 1, and its flip point moved from -0.125 uA at 1.2 V
and 27 C to -6.25 uA at 1.08 V and 0 C. Samples with codes 3 to 5 moved by
up to 4.1 uA at an extreme, while those with codes 6 to 9 moved by 1.9 uA
at most. The DAC units are long devices at 0.7 uA each. A likely cause is
that they run near weak inversion, where the current follows the threshold
and mismatch is large, but this has not been checked. Sample 9 has the
same untrimmed offset and code as the run without mismatch, yet 1 uA more
residual, which also points at the DAC.

Status: open and listed in signoff/pending with the measured figure.

Runs: trim at tt, 40 fixed-seed samples, schematic, in the CI run of
commit 54d03d5; trim at tt without mismatch.
