Offset and residual budgets
===========================

The sense path reads the sign of the difference of two bitline currents. Its
offset is the differential input current (BL0 minus BLB0, in uA) at which
DOUT flips. The trim DAC cancels it in test mode, and the specification
allows 1.5 uA of residual in read mode for every one of 40 samples, at
1.2 V and 27 C and at the four supply and temperature extremes. This note
splits that 1.5 uA into its parts, derives the untrimmed spread that the
parts allow, and then splits that spread over the CDU's device groups.

Unless a row says otherwise, every figure comes from the trim bench deck
at tt on the schematic, with a bisection step of 0.25 uA.

Residual budget
---------------

The residual of one sample is the sum of the terms below, so they add
linearly. The worst of 40 samples sits at about 2.2 sigma.

.. list-table::
   :header-rows: 1

   * - Term
     - Allowance (uA)
     - Basis
   * - Quantization
     - 0.33
     - Half the DAC step of 0.667 uA, with HALF rounding the search to the
       nearest code
   * - Drift over supply and temperature
     - 0.5
     - Systematic drift of the matched part plus the drift of each code's
       correction, which grows with the sample's offset
   * - Z memory
     - 0.5
     - A read moves with the value read before it by about 1.5 mV at
       ss_cold and 100 C and 3.5 mV at tt and 100 C, access bench
       (latch_reset_memory.rst)
   * - Dummy pair
     - 0.18
     - 2.2 sigma of the stack difference, 0.08 uA sigma
   * - Rest
     - 0
     - Bisection resolution (0.125 uA) and the difference of the modes at
       tt, inside the terms above
   * - Total
     - 1.5
     - The specification's limit

The drift term sets the untrimmed spread. Between 27 C and 100 C the gm of
the copy and mirror devices falls by 12 to 18 %, while the DAC unit follows
the VBP diode, which is fixed by IBIAS. A sample trimmed by X uA therefore
moves by about 0.15 X at 100 C. For the worst sample (2.2 sigma) to stay
within 0.4 uA, which leaves 0.1 uA for the systematic drift, the untrimmed
sigma must be at most 1.2 uA. The DAC range then covers the systematic
offset (about 0.3 uA) plus 3.5 sigma, which is 4.5 uA on either side.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Run
   * - DAC step at the input
     - 0.667 uA
     - read-mode flip points at codes 0 and 15 with HALF: -5.375 and
       +4.625 uA
   * - DAC range at the input
     - -5.0 to +5.0 uA about the untrimmed point
     - the same run
   * - DAC unit at Z
     - 0.153 uA, 15 units differential at code 15
     - trim_dac alone at 1.2 V, 27 C, Z and ZB at 0.66 V
   * - Systematic drift of the matched part
     - up to +0.6 uA (1.32 V, 100 C)
     - matched trim run, code 8, nominal +0.125 uA

Note that the matched part already uses the whole drift allowance at
1.32 V and 100 C, and the unit follows IBIAS rather than the gm of the
copies. Both are open; the trim bench prints the figures.

Offset budget
-------------

The kit's mismatch coefficients are in
``libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib`` under the kit
(``sg13g2_lv_nmos_delvto_mm`` = 3.9 mV um, ``sg13g2_lv_pmos_delvto_mm`` =
2.2 mV um). ``sg13g2_moslv_mod_mismatch.lib`` applies them as a threshold
shift (the PSP instance parameter delvto) with a sigma of the coefficient
over the square root of W L in square micrometres. The current-factor
coefficients in the same file (factuo, 0.5 % um NMOS, 0.33 % um PMOS) are
left out here.

We measured each device's sensitivity on a copy of the netlist with a
voltage source in series with that device's gate, stepped by +3 and -3 mV
(+10 and -10 mV for the small ones), bisecting the read-mode flip point at
code 8 with HALF set. The sensitivity is the difference of the two flip
points over the difference of the steps, so the baseline and the latch
memory drop out. The N-side devices of each pair gave the opposite sign and
the same magnitude.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W / L (um)
     - Sigma Vt (mV)
     - Sensitivity (uA/mV)
     - Sigma each (uA)
     - Group (uA)
   * - Copies
     - MCP1, MCP2, MCN1, MCN2
     - 8 / 0.2
     - 1.74
     - 0.54 to 0.71
     - 0.94 to 1.24
     - 2.11
   * - NMOS mirrors
     - MDP, MOP, MDN, MON
     - 8 / 0.5
     - 1.95
     - 0.75
     - 1.46
     - 2.93
   * - Shunts
     - MSP, MSN
     - 16 / 0.2
     - 1.23
     - 1.13
     - 1.38
     - 1.96
   * - Input bias sinks
     - MIP, MIN
     - 14 / 2
     - 0.74
     - 0.88
     - 0.65
     - 0.92
   * - Followers
     - MFP, MFN
     - 16 / 0.15
     - 1.42
     - 0.16
     - 0.23
     - 0.33
   * - Booster pairs and loads
     - MXP, MRP, MLOP, MLDP and the N side
     - 8 / 2, 4 / 4
     - 0.98
     - 0.01 to 0.13
     - up to 0.12
     - 0.2
   * - Cascodes
     - MDPC, MOPC, MKP2, MKN1 and the others
     - 16 / 0.5
     - 0.78 to 1.38
     - 0.04 to 0.05
     - up to 0.07
     - 0.13
   * - Fold sources
     - MSOP, MSDP and the N side
     - 10 / 4
     - 0.35
     - 0.01
     - 0.004
     - 0.01
   * - Total (root sum of squares)
     -
     -
     -
     -
     -
     - 4.2

The total agrees with the 4 uA sigma of the first 40-sample run (R16). The
booster pair, its output sink and the followers respond about ten times
more to one sign of the step than to the other, so a part of their loop
works near a limit at tt; their group figure is the mean slope.

Sizes for the budget
--------------------

For a device whose current is fixed, the contribution scales with gm times
sigma Vt. The shunts and copies have only VDD - VCL (0.25 V) across them,
and the NMOS mirrors share about 0.6 V with their cascodes, so their
overdrive cannot grow. Those groups can only scale W and L together, which
keeps the overdrive and divides the contribution by the scale factor at
the square of it in gate area. The input bias sinks have about 0.6 V of
drain voltage and can run at twice the overdrive (four times the length at
the same width), which divides their contribution by four. Every current
and mirror ratio stays, so the copies remain half of the shunts.

.. list-table::
   :header-rows: 1

   * - Group
     - Allowance (uA)
     - Now (uA)
     - Sizes (W / L, um)
     - Expected (uA)
     - Gate area, each (um2)
   * - Copies
     - 0.6
     - 2.11
     - 28 / 0.7
     - 0.60
     - 1.6 to 19.6
   * - NMOS mirrors
     - 0.7
     - 2.93
     - 34 / 2.1
     - 0.70
     - 4 to 71
   * - Shunts
     - 0.5
     - 1.96
     - 62 / 0.78
     - 0.50
     - 3.2 to 48
   * - Input bias sinks
     - 0.4
     - 0.92
     - 14 / 8
     - 0.23
     - 28 to 112
   * - Followers, boosters, cascodes, fold sources
     - 0.45
     - 0.41
     - unchanged
     - 0.41
     -
   * - Total
     - 1.2
     - 4.2
     -
     - 1.15
     -

These sizes meet the budget on paper, but they put about 14 times today's
gate area on SGP and SGN and 18 times on the mirror gates. That moves the
shunt-loop and mirror poles down by about as much, far below what the
charge budget (R24) allows at a strobe 1.5 ns after the clock. So the
offset budget cannot be met by device sizes alone in this topology, and
the sizes were not tried in cdu_sizes.tcl. Less copied bias current helps
both the offset and the supply (R20): with IB at 20 uA instead of 35 uA,
the shunts and copies carry about two thirds of today's current, every
sensitivity above falls by about 0.8, and the inputs and copies save about
60 uA. The larger part of the gap has to come from the CDU's own changes
(IB, copy ratio, mirror bandwidth), which are made in parallel.

The drawn DAC
-------------

With the drawn leaves extracted and the source-switched DAC
(doc/failures/trim_dac_drawn_steps.rst), one code moves the read-mode flip
point by 0.42 uA, so the range is about 3.2 uA on either side of the
untrimmed point and half a step is 0.21 uA. The 40-sample CI run on commit
95f3ae6 gave an untrimmed spread of -10.2 to +15.4 uA (mean +2.1, sigma
5.1), four times the sigma that the residual budget allows, and 10 samples
fell outside the range. The 30 inside it ended within -1.4 to +0.6 uA of
zero at 1.2 V and 27 C. A range that covered this spread would need a step
near 2.7 uA with four bits, which the quantization term cannot take, so the
budget holds only once the CDU's spread comes down to its 1.2 uA.

