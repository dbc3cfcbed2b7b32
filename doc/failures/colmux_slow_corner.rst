Column mux sized at the wrong corner
====================================

A 4 um PMOS mux device gave 1.17 kohm at fs_cold, and was widened there, but
ss_cold turned out slower (1.36 kohm), because both devices are weak there.

Fix: 6 um devices, 778 ohm at fs_cold and 905 ohm at ss_cold against the
1 kohm target.

Run: on-resistance deck at VCL, all five corners, schematic.
