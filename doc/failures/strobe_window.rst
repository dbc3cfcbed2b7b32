Strobe too early for the CDU's current settling
===============================================

With the strobe 1.05 ns after CLK, a differential bench current of 8 uA
moved Z - ZB by only about 10 mV. The current reaches Z through the FVF
shunt loop and the mirrors with a second-order response near 400 MHz, and
the mux opens about 0.45 ns after CLK behind the precharge release, so the
cell current had been at Z for only about 0.4 ns. A DC current at Z, such
as the trim DAC's, integrates from the ZRST release, so one DAC step was
worth about 3.5 uA at the input, and the code could not be set to within
the 1.5 uA residual.

Fixes: the strobe comes 1.4 ns after CLK at the bench pin (about 1.55 ns
at the latch), which leaves the access time near 1.8 ns at tt; the shunt
gate capacitor is 80 fF instead of 150 fF, which brings the current in
sooner at a cost of some shunt-loop phase margin; ZRST releases with the
mux input instead of with the precharge; and the DAC unit is 0.7 uA.

The strobe delay in the architecture was 0.9 ns after the word line, and
its budget assumed a 0.3 ns time constant from cell to Z. Neither holds
for this first-cut CDU.

Runs: sense core with column 0 and fixed bench currents of 11 +- 4 uA,
the trim bench without mismatch, and access, all at tt, schematic.
