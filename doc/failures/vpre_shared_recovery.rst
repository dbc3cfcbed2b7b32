Four columns recovering from one VPRE rail
==========================================

The cells draw 31 to 82 uA at VCL, so during a 2 ns access the three
half-selected bitlines fall to 0.3 to 0.55 V. All four bitline pairs (about
1.2 pF) then recharge from the one VPRE rail. Behind a shared 1 kohm they were
still 150 mV off at ff_hot 1.5 ns after PRE_N.

Fix: the VPRE buffer needs an output resistance of about 250 ohm or less
(150 ohm leaves about 1 mV).

Run: four-column write and read deck on spice/columns.spice at ff_hot and
sf_hot, schematic.
