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

Result: at the moment the column-0 mux starts to open (SEL_N0 at 0.9 VDD),
in the read right after a write, every bitline that carries no cell current
sits above the CDU input level by 5.1 mV at tt, 3.0 mV at ss_cold and
2.7 mV at ff_hot (from -6.1 mV at ss_cold with the 16:1 shunt at 45 uA).
The error is positive because the replica's booster integrates the VCLR dip
of the recharge and overshoots by about 4.5 mV. A larger follower MFR
(20 and 24 um) and a smaller CBR (both 18 and 13 um sides) made it worse
(6.6 and 8 mV at tt), and a dummy on the VPRE side did not help, so none
was kept. The lines that carry a cell current are not covered by this
figure, because the word line rises before the mux opens and they droop
about 30 mV by then (access bench, tt, schematic); that is a matter of the
mux timing in colctl.

Run: the five-cycle deck of precharge_release_kick.rst (read, write, read),
schematic, at tt, ss_cold and ff_hot.
