Select path folded into slow gates
==================================

Synthesis merged the column decode into OR4 gates on the clock path, so
SEL_N fell 0.62 ns after CLK at tt and over 1 ns at ss_cold.

Fix: the clock-path NAND3/NOR2 gates and their drivers are instantiated in
rtl/colctl.sv with keep attributes, and the decode is taken from the input
latches, where it settles during precharge. SEL_N now turns on 365 ps after
CLK at tt.

Run: colctl netlist as kit transistors, read, write and test cycles at all
five corners.
