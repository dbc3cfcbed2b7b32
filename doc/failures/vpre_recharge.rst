VPRE sagged below the clamp during precharge
============================================

At the start of each precharge the half-selected bitlines (down to 0.68 V
after a 2 ns access) and, after a write, one line at 0 V share their charge
with VPRE. At tt VPRE fell from 0.955 V to 0.86 V and was back only to
0.905 V when the mux opened, 50 mV under the 0.955 V clamp. The replica
shunt MSR was a 4:1 copy of the diode MDR at AR, so it could source at
most four times the 30 uA follower current, and the loop then settled with
a time constant of about 0.45 ns. VCLR, a 25 kohm node, also dipped by
12 mV through the booster pairs when the columns recharged.

Fix: MSR is 12 um against a 0.5 um MDR (24:1, about 1 mA at most), the
replica runs at 45 uA (MIR 18 um), and a 0.5 pF MIM capacitor (CCL) holds
VCLR to VDD. The small MDR keeps the gate load at AR low, so the VPRE
shunt loop stays above 50 degrees. A 60 uA replica with a 16:1 shunt was
also tried and left 4.6 mV at ss_cold, so it was not kept.

Result: at the moment the column-0 mux starts to open, every bitline that
carries no cell current is within 3.1 mV of the CDU input level at tt,
ss_cold and ff_hot, also in the read right after a write (from -6.1 mV
at ss_cold with the 16:1 shunt at 45 uA).

Run: the five-cycle deck of precharge_release_kick.rst, schematic.
