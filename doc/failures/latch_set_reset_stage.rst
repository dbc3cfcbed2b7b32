Slow DOUT fall through the set-reset stage
==========================================

At ss_cold the checkerboard read 75 of 80 bits, and every miss was a read
of 0. In the latch alone at ss_cold, with 20 mV at a 0.6 V common mode and
SAE from an inv_4, DOUT rose 0.31 ns and fell 0.40 ns after SAE. DOUT rose
through one PMOS driven by OUTM, but it fell only after DOUTB had risen,
through a two-transistor NMOS stack driven by DOUTB. So the fall took
two gates, the second one weak and loaded by the other half of the latch.

Fix: each output has one pull-up and one pull-down of equal strength, and
the set-reset stage holds no stacks. OUTM drives the DOUT pull-up (2 um
PMOS) and, through an inverter, the DOUTB pull-down (1 um NMOS). OUTP
does the same for DOUTB and DOUT. Both inverters are skewed (1.2 um PMOS
over 0.15 um NMOS), so they trip as soon as their input falls. OUTM and OUTP
each see one PMOS gate and one inverter, the same load in either latch
state. Weak cross-coupled inverters (0.15 um) hold the state between
strobes. We also widened the tail from 10 to 18 um, changed the NMOS
regeneration pair from 1.5 to 1.8 um and the PMOS pair from 1.5 to 1.2 um,
and made the SAEI driver in colctl an inv_4, because the set-reset stage
alone still left the fall near 0.33 ns. Note that the rise still passes
one transistor and the fall passes an inverter and one transistor. The
StrongARM outputs only fall, so a single-ended output cannot reach both
edges through the same number of inverting stages.

==================================== ============== ==============
Latch alone, ss_cold, 20 mV at 0.6 V DOUT rise (ns) DOUT fall (ns)
==================================== ============== ==============
before                               0.305          0.396
after                                0.291          0.296
==================================== ============== ==============

With an ideal 50 ps SAE edge the figures are 0.303 and 0.393 ns before,
and 0.282 and 0.288 ns after. At a 0.59 V common mode the new latch takes
0.307 and 0.312 ns. In the access bench Z and ZB sit at 0.61 to 0.66 V at
the strobe at ss_cold.

The checkerboard at ss_cold then read 80 of 80 bits. Its slowest read
latched 1.97 ns after the word line rose, so DOUT settled only 35 ps
before the word line fell.

Runs: the latch alone at ss_cold (schematic, 20 mV at 0.6 V and 0.59 V
common mode, SAE from an inv_2, an inv_4 or an ideal edge); checkerboard
at ss_cold and access at tt on the schematic, after the change.
