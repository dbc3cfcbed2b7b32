Z and ZB kept the previous read
===============================

The first whole-circuit access run at tt read 0 as 1 after four reads of 1.
During the reset phase Z and ZB were still 22 to 27 mV apart, with the sign
of the previous read, and the read of the other value could not overcome it
before the strobe. The equaliser was a single 1 um NMOS at a gate drive of
about 0.5 V, so the differential decayed with a time constant near 0.6 ns.
A second cause was capacitance: Z carried the trim DAC switches and its
fixed sink while ZB carried nothing, so the ZRST charge injection and the
latch kickback left 10 to 17 mV between them even from a balanced start.

Fix: the equaliser is a 4 um transmission gate (MEQ, MEQP in the CDU), and
the trim DAC puts off copies of its Z devices on ZB (MYZ, MYK). The
difference at reset release fell to under 2 mV.

Runs: access at tt, 0 C and 100 C, and the sense core with column 0 and
fixed bench currents, schematic.
