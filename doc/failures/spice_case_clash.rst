SPICE ignores the case of names
===============================

Yosys kept internal nets such as sel_n0 beside the port SEL_N0. In SPICE the
two are one net, which would have shorted each driver's input to its output.

Fix: scripts/v2spice.tcl renames any name that clashes with another when
case is ignored (sel_n0 becomes sel_n0_1), and the RTL uses distinct
internal names. tests/v2spice.test holds the case.
