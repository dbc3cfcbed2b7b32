Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it. The table keeps each fault that held, what was changed, and the
bench or run that now covers it. Severity is "blocks" where the case breaks a
row of the specification and "margin" where it only costs margin.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write of 0 at sf_hot with the mux input on: the CDU shunt pours
       140 to 230 uA into the grounded bitline and Z moves as in a read, so
       the strobe latches false data. An open mux during precharge pours the
       bitline recharge into Z.
     - blocks
     - colctl keeps every mux input off during precharge and writes, holds
       ZRST in writes and passes SAE in reads only, break before make on
       both clock edges.
     - checkerboard; access
   * - R2
     - Solid data at ss_cold: Z runs to a rail every cycle and each reset
       sinks VZREF by 0.13 V, so the latch loses overdrive and the access
       time passes 2.5 ns.
     - blocks
     - Z and ZB carry opposite currents, VZREF is buffered, the Z swing is
       limited.
     - access (four reads of the other value before each edge); 100
       identical reads at ss_cold and ff_hot is a recorded target, not run yet
   * - R3
     - Clamp mismatch times the bitline capacitance puts 1 to 1.7 uA of
       offset per sigma on Z at each read start, and a dummy pair without a
       bitline load never sees it.
     - blocks
     - Replica bitlines on the dummy pair, booster pairs and dummy stacks
       sized for matching, residual measured in read mode on column 0.
     - trim
   * - R4
     - A single-transistor booster has no headroom at fs_cold (follower gate
       near 0.23 V), so the RGC gain falls to about 1.
     - blocks
     - Folded NMOS-pair booster referred to a VCL reference, output down to
       0.2 V.
     - stability (sat_margin_mv, pm_rgc); rin
   * - R5
     - A 2 kohm mux lets the bitline sag 72 mV at fs_cold and delays the
       current.
     - margin
     - Mux at most 1 kohm at fs_cold, compensation inside the CDU.
     - access (bl_swing_mv); stability
   * - R6
     - Stability shown only with the bitline attached; with the mux off the
       input node is seven times lighter and the margin falls to 13 degrees.
     - blocks
     - Stability and Rin in the read, test-mode and mux-off states, worst
       reported; mux off during precharge.
     - stability; rin
   * - R7
     - A drawn block judged by kind models alone has no DRC, LVS or
       extraction.
     - blocks
     - The drawn sense core gets its layout key and a configuration of kind
       analog.
     - sense core layout, not drawn yet (listed in signoff/pending)
   * - R8
     - Start-up timed from t = 0 cannot settle before the 1 us ramp ends; a
       large VZREF capacitor settles after 1.37 us.
     - margin
     - settle_ns counts from the ramp's end, VZREF is buffered, the
       equaliser holds BL - BLB within 2 mV.
     - startup; checkerboard
   * - R9
     - The planned run counts reach 128 to 160 CPU-minutes, and a fault
       aimed at the checkerboard reaches the CI limit.
     - blocks
     - Held cells preset by .ic, one ngspice session per trim sample,
       faults aimed at short benches, a CPU table from the first full run.
     - CPU table in README.md
   * - R10
     - Mirror drain-voltage differences give 0.3 to 9 uA of systematic offset
       over the corners, beyond the DAC range.
     - blocks
     - Cascoded mirrors with long devices.
     - trim (residual at the supply and temperature extremes, see C3)
   * - R11
     - A 4-step search on (code - 7.5) x ILSB ends on one side of the flip
       point, leaving up to one LSB.
     - margin
     - A half-LSB branch (HALF) during the search only, see C2 for its sign.
     - trim
   * - R12
     - With a 160 fF input node and IB = 10 uA, 50 degrees of margin caps
       the crossover near 170 MHz and Rin at 100 MHz is about 2.5 kohm.
     - blocks
     - IB about 20 uA per input, supply budget redone.
     - rin; stability; current
   * - R13
     - Changing TRIM on the rising edge while Z integrates puts 3 fC on Z,
       and a wrong MSB decision is never undone.
     - blocks
     - TRIM changes while ZRST holds Z, and one unit of each bit's pair
       always flows, so the total DAC current does not change with the
       code.
     - trim (codes changed in the precharge phase of one transient)

Second review
-------------

A second reading of the plan found four more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - COL, WE and DIN were not held during an access. A user driving them
       from flops on rising CLK keeps the old write for about 0.3 ns after
       the edge, so WSEL pulses on a half-selected column while its word
       line rises and the cell can flip.
     - blocks
     - colctl latches COL, WE, TM and DIN while CLK is high (transparent
       while it is low), and the write drivers take the latched DIN. Setup
       and hold times to rising CLK are characterised on the transistors
       (doc/setup_hold.rst).
     - checkerboard and access change every input 0.3 ns after the rising
       edge
   * - C2
     - HALF adding half an LSB makes a search that keeps a bit below the
       flip point end 0.5 to 1.5 LSB low, always on one side.
     - blocks
     - HALF subtracts half an LSB, so the search ends at the rounded flip
       point. The trim_ctrl bench must sweep the flip point across the range
       and require the final code within half an LSB of it.
     - trim (the search runs with HALF on); the logic bench sweeps the flip
       point in 0.05-step increments around the model (doc/trim_ctrl.rst),
       and the fault trim_half_adds is caught by it
   * - C3
     - The residual was gated at 1.2 V and 27 C only, while the code must
       hold over 1.08 to 1.32 V and 0 to 100 C.
     - blocks
     - The trim session keeps the code found at 1.2 V and 27 C and measures
       the flip point again at the four supply and temperature extremes;
       offset_residual_ua is the largest magnitude. Each extreme sets its
       temperature after the reset that rebuilds the circuit
       (doc/failures/trim_extreme_temperature.rst).
     - trim
   * - C4
     - Phase margin checked with the word line low only, while a read adds
       the cell current to one shunt device and lowers the margin.
     - blocks
     - The stability bench runs the read and test-mode states with the word
       line low and high.
     - stability

Review of the first cut
-----------------------

The first whole column group (schematic, five corners, 40 samples) was
reviewed from its netlists, waveforms and logs, and the plan was then read
once more. Each case below comes from a measured figure. The figures that
the fixes reach are in the README's results table and in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Without mismatch, test mode read the offset about 1.2 uA higher than
       read mode, so the search ended at code 6 and left -1.6 uA on a
       matched part.
     - blocks
     - The bench's cell currents flow from word-line rise as a cell's do,
       DWL rises with the cycle start, and the dummy stacks are sized so
       that the DWL edge puts the same charge on the dummy lines as a word
       line does (doc/failures/trim_mode_difference.rst).
     - trim at tt without mismatch (`--samples 0`); the bench prints each
       sample's nominal residual
   * - R15
     - The single-ended DAC drifted with the code over supply and
       temperature, and its dump moved the VZREF buffer.
     - blocks
     - Differential DAC: identical PMOS units in strong inversion, each
       bit's current sent to Z or to ZB, equal NMOS sinks on Z and ZB, no
       VZREF port, HALF made of half units (doc/failures/trim_dac_single_ended.rst).
       Drawn, the steering switches carried each bit's source wiring from ZB
       to Z with the code, so each bit now has a unit on Z and one on ZB,
       whose sources an inverter turns on or off, and Z and ZB keep the same
       capacitance at every code (doc/failures/trim_dac_drawn_steps.rst).
     - trim (40 samples, each at 1.2 V, 27 C and the four extremes)
   * - R16
     - Untrimmed offset with a sigma near 4 uA from short shunt, copy and
       mirror devices.
     - blocks
     - An offset budget per device group (doc/offset_budget.rst) and the
       CDU resized against it.
     - trim (offset_untrimmed_ua, 40 samples)
   * - R17
     - The bitlines ended precharge 45 to 85 mV below the clamp.
     - blocks
     - VPRE comes from a replica input cell at the clamp level with a 24:1
       recharge shunt (doc/failures/vpre_recharge.rst); the replica
       bitlines precharge as the columns do.
     - access (precharge_error_mv, an own row at most 5 mV)
   * - R18
     - The access bench never read right after a write, nor with the other
       columns holding opposite data.
     - blocks
     - The access bench writes the opposite value to another row of the
       same column before each read, with the other columns holding
       opposite data.
     - access
   * - R19
     - Slow current settling at Z and a latch with little overdrive at
       the Z common mode.
     - blocks
     - A charge budget for Z - ZB at the strobe (doc/charge_budget.rst)
       and an earlier strobe at one fixed delay.
     - access; checkerboard at ss_cold
   * - R20
     - Supply current 454 uA at tt against 400 uA.
     - blocks
     - Less bias in the CDU's bias and booster branches, colctl drivers
       sized to their loads; the current bench prints the split by block.
     - current
   * - R21
     - CDU devices out of saturation at ff_hot and sf_hot.
     - blocks
     - The mirror cascodes get their own bias branch, with no resistor in
       the mirror path (doc/failures/mirror_headroom.rst); an own row holds
       every CDU and DAC current device to 50 mV of saturation margin.
     - headroom (sat_margin_mv, rows saturation_margin and
       saturation_margin_tt_extremes), run by make headroom on the
       schematic, because signoff renumbers the extracted devices
       (signoff/pending)
   * - R22
     - The ss_cold checkerboard ran 21 minutes and reached signoff's
       30-minute limit beside other load.
     - blocks the CI aim
     - The checkerboard's time step was profiled (doc/ci_time.rst): the
       cost is in the device models, so the read benches run at ngspice's
       default reltol with a 200 ps step; the ss_cold run with the drawn
       leaves takes about 4.5 minutes.
     - CPU table in the README
   * - R23
     - The precharge release kicked the bitlines up by 59 mV at tt.
     - blocks
     - Each precharge cell has half-size dummy switches on both lines,
       driven by a local inverter of PRE_N
       (doc/failures/precharge_release_kick.rst).
     - access (precharge_error_mv at the mux opening)
   * - R24
     - Z within 10 % 0.3 ns after the mux opens needs three times the
       input bias.
     - blocks
     - A charge budget instead, the mirror cascode bias outside the signal
       path, and the mux and ZRST released sooner after CLK.
     - access; checkerboard at ss_cold
   * - R25
     - The slow reads of 0 at ss_cold came from the set-reset stage.
     - blocks
     - One equal pull-up and pull-down on each output, driven from the
       StrongARM outputs (doc/failures/latch_set_reset_stage.rst).
     - checkerboard at ss_cold
   * - R26
     - An untrimmed sigma of 2 uA does not close 1.5 uA at 100 C.
     - blocks
     - A residual budget first, with the untrimmed sigma derived from it
       (doc/offset_budget.rst).
     - trim
   * - R27
     - The 100 CPU-minute budget did not close.
     - blocks the CI aim
     - Each trim bisection searches a window around its predicted point,
       the read and trim benches run at reltol 1e-3 (doc/ci_time.rst), and
       the circuit fault aims at the rin bench.
     - CPU table in the README

The trim DAC changed once more after its layout was simulated, and the
change was reviewed in the same way, by cases worked on the drawn and
extracted leaves.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - Drawn, the steering switches carry each bit's source wiring (14 to
       32 fF) from ZB to Z with the code. Z and ZB rise together by about
       75 mV between reset and strobe, so bit 3's wiring outweighs seven
       codes of current, and codes 8 to 15 barely move the flip point.
     - blocks
     - Each bit has a unit on Z and an equal unit on ZB, whose drains stay
       on their side; the code turns one of them on at its source, so Z
       and ZB keep the same capacitance at every code
       (doc/failures/trim_dac_drawn_steps.rst).
     - trim (the matched part, and the input step per code in the
       samples)
   * - R29
     - A unit turned off at a floating source keeps feeding its side for
       several ns, so the first decision after a code change is wrong,
       and the search changes the code every cycle.
     - blocks
     - An inverter from VDD drives each unit's source, so a unit turned
       off stops at once. A bit's two units switch together, so their
       channel charges cancel on VBP, the total into Z and ZB does not
       change with the code, and codes still change while ZRST holds Z
       (R13).
     - trim (search in test mode)

A later whole-circuit bench read values after reads of the same value, and
found one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R51
     - At ss_cold and 100 C a read of 1 after a 1 reached the strobe with
       4.5 mV, a third of a 1 after a 0.
     - blocks
     - Latch reset devices 1 um instead of 0.3 um
       (doc/failures/latch_reset_memory.rst).
     - read_after_read (own row)
