Residual offset after trim above 1.5 uA
=======================================

With the temperature and latch fixes in place, the 40-sample trim run at
tt still leaves residuals of RESIDUAL_RANGE, against the specification's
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

Far from mid-scale the DAC current follows the supply. Sample 10 needed
code 1, and its flip point moved from -0.125 uA at 1.2 V to -3.25 uA at
1.08 V, while samples near mid-scale moved by 0.25 uA or less.

Status: open and listed in signoff/pending with the measured figure.

Runs: trim at tt, 40 fixed-seed samples, schematic.
