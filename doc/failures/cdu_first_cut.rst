Current differencing unit: failures of the first cut
====================================================

Each entry was met while sizing xschem/cdu.sch and xschem/trim_dac.sch
with benches/rin.sp, benches/stability.sp and benches/startup.sp on the
schematic. The figures are those of the runs named; the final figures are
in the README.

Regulated-cascode loop unstable
-------------------------------
Cause: the folded booster had its dominant pole at the follower gate and
a second pole at the follower source of the same order; the first
stability run gave a phase margin of -37 degrees.
Fix: a 0.7 pF MIM capacitor (CBP, CBN) on the booster output makes that
node the dominant pole. The VPRE copy, which sits inside a slower shunt
loop, gets 1 pF (CBR).
Run: stability, tt, schematic.

VZREF buffer follower in triode
-------------------------------
Cause: the first VZREF buffer was a flipped voltage follower; at 0.55 VDD
and 1.08 V its shunt device had no headroom and the buffer lost its gain.
Fix: a folded NMOS-pair amplifier with a 10 uA PMOS pull-up and an NMOS
sink output stage, Miller compensated with 0.6 pF (CCZ).
Run: stability and startup, ss_cold, schematic.

VPRE replica loop ringing
-------------------------
Cause: the VPRE replica shunt loop drives 1 pF of hold capacitor and four
bitline pairs; with the booster as fast as in the input cells the loop
rang after each precharge.
Fix: a slower booster (1 pF, CBR), a diode-loaded follower drain (MDR)
that keeps the AR pole high, and an output device four times MDR that
sources up to about 120 uA of recharge.
Run: stability, every corner, schematic.

Input resistance too high
-------------------------
Cause: the first follower devices were narrow and the tail current low;
rin_max was about 3.5 kohm against the 1 kohm row.
Fix: 16 um followers at minimum length and IB of 35 uA in each input
cell; the booster gain then lowers the resistance further.
Run: rin, tt, schematic.

Shunt loop margin falls with cell current
-----------------------------------------
Cause: a read adds the cell current to IB in the shunt device, which
raises its gm and moves the shunt loop's crossover up while the bitline
pole stays put.
Fix: 150 fF (CAP, CAN) from the shunt gate to VDD; the stability bench
runs each read and test-mode state with the word line low and high and
reports the least margin of both inputs.
Run: stability, every corner, schematic.

Wide single-finger PMOS with a different threshold
--------------------------------------------------
Cause: wide PMOS devices drawn as one finger came out with a threshold
voltage different from the narrow unit devices they were meant to match,
so mirror ratios were off.
Fix: every MOSFET of the CDU without an explicit ng gets fingers of about
4 um (finger_width in xschem/cdu.tcl); the DAC and bias PMOS use 1 um
fingers like the DAC units.
Run: operating point, tt, schematic.

Fixed cascode bias out of range at the corners
----------------------------------------------
Cause: a cascode bias set by a fixed diode left the mirror devices in
triode at ff_hot and the cascodes in triode at ss_cold.
Fix: the PMOS cascode gate VCP sits one gate-source voltage below the VCL
reference through RCL, and the NMOS mirrors are self-biased through 8 kohm
(RNP, RNN).
Run: stability (sat_margin_mv), every corner, schematic.

Clamp voltage mismatch
----------------------
Cause: with small booster pairs the sigma of the clamp voltage difference
between P and N was 4.3 mV, which with the bitline capacitance puts
offset on Z at the start of each read.
Fix: booster pairs of 8 um by 2 um and fold sources of 10 um by 4 um.
Run: mismatch samples of the CDU alone, tt, schematic.

DAC MSB too narrow
------------------
Cause: the MSB unit was drawn as one narrow device rather than eight unit
devices, so its current did not scale with the lower bits.
Fix: each bit is its weight in 1 um fingers of the unit device (ng = 1,
2, 4, 8).
Run: trim_dac alone, every code, tt, schematic.

Bench cell left metastable
--------------------------
Cause: the first rin and stability decks left the row-0 cells to settle
from the operating point, which found them metastable; the input current
then depended on a half-flipped cell.
Fix: the row-0 cells are held through 200 kohm in the static benches.
Run: rin and stability, tt, schematic.
