NMOS mirrors out of saturation
==============================

The NMOS mirrors that copy each input current into Z and ZB took their
cascode gate from an 8 kohm resistor in series with the mirror diode. The
drop across it follows the mirror current, which runs from IB/2 with the
word line low to (IB + cell current)/2 in a read, up to 58 uA at ff_hot. At
ff_hot the diode-side cascode MDNC was 58 mV into triode with the word line
low, and the resistor with the mirror gate capacitance was a pole in the
signal path.

Attempt 1: a fixed cascode bias VNC from a 5 uA diode (0.5 um / 4 um), the
diode-side cascode kept. VNC came out too high and the cascodes fell 108 mV
into triode at tt. A wider diode and a Sooch bias (a cascode replica over a
device in triode) each found no VNC that suits both the cascode and the
mirror at ff_hot, where the two margins summed to about -60 mV.

Attempt 2: mirror devices in strong inversion (4 um / 1 um) under the same
bias. The sum at ff_hot stayed near -25 mV.

Attempt 3 (kept): the diode-side cascode is removed, so the mirror diode
sets its own drain (MDP, MDN) and only the outputs into Z and ZB are
cascoded from VNC. VNC has a lower bound only, and a Sooch bias with a
2 um triode device (MB11) clears it at every corner with the word line
high. The Vds difference of diode and output is the same in the P and N
mirrors, so it cancels at Z - ZB.

What is left: with a cell current flowing, the follower MFN is 36 mV into
triode at ff_hot and 10 mV at sf_hot, because its Vsd is the shunt's Vsg
less the 0.25 V clamp depth, and the copy cascode MKP2 is 27 mV into
triode at ss_cold, because ZB sits at VZREF (0.55 VDD) under it. Both are
listed in signoff/pending under the saturation-margin row.

Runs: rin (which now prints sat_margin_mv over the read and test states
with the word line low and high) at all five corners, for each attempt,
schematic.
