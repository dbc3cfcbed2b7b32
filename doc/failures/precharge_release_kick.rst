Precharge release kicked the bitlines up
========================================

When PRE_N rose, the channel charge and the gate overlap of the precharge
devices (two 12 um PMOS and a 4 um equaliser per column) moved VPRE from
0.905 V to 0.966 V at tt and left every bitline 10 to 25 mV above the level
that the CDU clamps. The CDU inputs can only pull a bitline down through the
follower current, so the selected column started each read with a step that
the shunt had to remove before any cell current reached Z.

Fix: each precharge cell carries a local inverter that makes PRE one gate
after PRE_N, and a dummy PMOS of half the switch width (4 um, source and
drain on the line) on BL and on BLB. The dummies take back the channel
charge as the switches release. With the low-impedance VPRE below, the
switches were halved to 6 um and the equaliser to 2 um, which also halves
the kick and the load on PRE_N. After the fix the lines that carry no cell
current sit within 2 mV of the clamp 0.1 ns after PRE_N rises.

Run: a five-cycle deck typed from the access bench's stimulus (read, write
of the opposite value to another row of column 0, read, write, read) on the
whole column group with colctl, at tt, ss_cold and ff_hot, schematic.
