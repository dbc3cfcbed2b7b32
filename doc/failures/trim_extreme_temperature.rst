Residual at the extremes depended on the search path
====================================================

Without mismatch, the trim bench at tt reported residuals of +2.0 uA at
1.08 V and 0 C and -2.25 uA at 1.32 V and 100 C, while the nominal residual
was -0.125 uA. The same flip point measured in a fresh ngspice session,
with .temp and the supply set in the header, came out at -0.16 uA with the
same code (7), and in the trim session it changed with the order in which
the extremes were visited.

The cause was the latch memory of latch_memory.rst. Each flip point is a
bisection, and a decision that leans toward the previous one by about 2 uA
moves the result by that much depending on the path.

On the way, the bench was changed to set the temperature before the reset
that rebuilds the circuit at each extreme. That was wrong: the reset
restores the .temp of the header, and ngspice then reported every extreme at
27 C. A single sg13_lv_nmos and a diode, rebuilt with alterparam and reset
and then given option temp, draw the same current as in fresh sessions at
0 C and 100 C, so the bench sets the temperature after the reset again, and
a test of the deck text keeps that order.

Runs: trim at tt without mismatch and with 40 samples, schematic; fresh
sessions at 1.08 V and 0 C with codes 6 to 9 and HALF off; the one-device
deck at 0 C and 100 C.
