Residual at the extremes measured at the wrong temperature
==========================================================

Without mismatch, the trim bench at tt reported residuals of +2.0 uA at
1.08 V and 0 C and -2.25 uA at 1.32 V and 100 C, while the nominal residual
was -0.125 uA. That alone would have broken the 1.5 uA row. The same flip
point measured in a fresh ngspice session, with .temp and the supply set in
the header, came out at -0.16 uA at 1.08 V and 0 C with the same code (7),
and in the trim session it depended on the order in which the extremes were
visited rather than on the extreme itself.

Cause: the bench changed the supply with alterparam, rebuilt the circuit
with reset, and set the temperature after the reset. The flip points then
matched neither temperature.

Fix: the bench sets the temperature before the reset. The flip point at
1.08 V and 0 C in the trim session is then -0.25 uA, against -0.16 uA in
a fresh session.

Runs: trim at tt without mismatch, schematic; the same deck with the
extremes one axis at a time (supply alone, temperature alone); fresh
sessions at 1.08 V and 0 C with codes 6 to 9 and HALF off.
