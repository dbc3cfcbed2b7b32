Supply current over the limit
=============================

The current bench averages 454 uA over eight reads at 250 MHz at tt,
against the specification's 400 uA. Zero-volt sources in series with each
block's supply split it as follows (before the latch and colctl changes of
late_read_ss_cold.rst, when the total was 441 uA):

.. list-table::
   :header-rows: 1

   * - Block
     - Current
   * - cdu, including the cell current and the VPRE recharge
     - 312 uA
   * - colctl
     - 107 uA
   * - sa_latch
     - 11 uA
   * - trim_dac
     - 11 uA
   * - colmux, dummy pair, columns
     - under 0.1 uA

The architecture budgeted 20 uA for each FVF input and 30 uA for the latch and
colctl together. The inputs run at 35 uA each, because at 20 uA the input
resistance and the shunt-loop phase margin were short, and each input
current is copied twice more at half size into Z and ZB. colctl switches
about 0.36 pF per cycle (PRE_N, the mux gates, ZRST and the strobe with
their drivers).

Attempt 1: input bias 25 uA (MIP and MIN 10 um). The total fell to 411 uA,
the input resistance rose to 604 ohm, and the FVF shunt loop of input P fell
to 49.5 degrees in the read state with the word line high, below the 50
degree row. The change was not kept.

Attempt 2: the CDU resized for headroom and current at once. Booster pairs
3 um / 6 um, folding cascodes 2 um, booster loads 2 um / 8 um, followers
MFP, MFN and MFR 48 um, input bias 25 uA from 20 um / 4 um sinks, NMOS
mirrors 12 um / 1 um, reset switches 2 um, VZREF sink MZS 1 um / 2 um. The
total fell to 436.6 uA (sense core 315.8 uA, colctl 108.0 uA), the input
resistance was 422 ohm and the least saturation margin at tt 54.2 mV, but
the VZREF buffer kept 5.0 degrees of phase margin, because the narrow long
sink moved its output pole below the Miller crossover, and the VPRE shunt
loop fell to 48.4 degrees under the wide replica follower. Not kept.

Attempt 3: attempt 2 with MZS (4 um / 0.5 um) and MFR (16 um) as before.
The total stayed at 436.5 uA, the VZREF loop came back only to 44.3
degrees, and at tt, 1.32 V and 100 C the least saturation margin fell to
-59.6 mV (at 1.08 V and 100 C -46.1 mV). Not kept. Neither attempt touched
colctl, which switches about 0.36 pF a cycle for 108 uA; a lower total
needs both a smaller CDU bias and a colctl with smaller gates and drivers.

Status: open after three recorded attempts and listed in signoff/pending
with the measured figure. With the four leaves drawn and extracted, the
current bench gives 493.2 uA at tt (sense core 360.8 uA, colctl 119.5 uA).

Runs: current at tt, schematic, with the split above; stability, rin and
current at tt for attempt 1; current, rin (tt and its four extremes) and
stability at tt, schematic, for attempts 2 and 3; current at tt with the
extracted leaves.
