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

Status: open and listed in signoff/pending with the measured figure.

Runs: current at tt, schematic, with the split above; stability, rin and
current at tt for attempt 1.
