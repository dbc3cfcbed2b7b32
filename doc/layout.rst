Sense amplifier layout
======================

The four leaves of the sense amplifier (colmux, sa_latch, trim_dac and cdu)
are drawn by scripts/layout.tcl in Magic, with the kit's own device
generators (sg13g2::sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh and cap_cmim).
Each leaf is one flat cell in build/layout/CELL.gds, made by `make layout`
from the xschem netlist in build/netlist, so a new device size reaches the
layout without an edit of the script.

Floorplan
---------

Devices stand in rows, and every row has a routing channel above it. A
transistor row carries a substrate or well tie strip between the devices
and the channel, and PMOS devices with different bodies (P, N, VPRE and
VDD in the cdu) get separate wells. Every net in a channel runs on its own
straight Metal3 track, at a pitch of 0.8 um, and the nets with the most stubs
take the tracks nearest the row. Sources, drains and gates reach their tracks by
vertical Metal2 stubs; each gate bar is carried to a stub at the left of its
device, so the stubs never cross. Capacitor plates reach their tracks by
Metal4 stubs, from a Metal5 tab (bottom plate) and a TopMetal1 tab with
TopVia1 (top plate). A net with tracks in several channels is joined by a
vertical Metal4 spine placed just right of its last stub. Ports are labelled
on their Metal3 tracks.

The only knowledge of each cell in the script is its row order, which sets
the matching:

============ ==================================================================
Cell         Matched rows, dummies at both ends
============ ==================================================================
sa_latch     input pair M1, M2 as ABBA halves
trim_dac     DAC units MUZ0 to MUZ3 (into Z) and MUB0 to MUB3 (into ZB) as two
             rows of 15 unit fingers, each symmetric about its bit 0
cdu          boosters MXP/MRP and MXN/MRN, followers MFP and MFN, shunts MSP and
             MSN, copies MCP1, MCP2, MCN1, MCN2, cascodes MKP1 to MKN2, mirrors
             MDP, MOP, MDN, MON and their cascodes
============ ==================================================================

A device split into parts (M1/a, M1/b) shares its fingers equally, and LVS
merges the parts again. A dummy copies one part of its neighbour with every
terminal on the row's body net, so LVS drops it as a shorted device. Devices
that no row names are placed in extra rows of up to six devices, by type. A
name in the plan that the netlist no longer holds is reported and left out.

Magic writes the poly resistors without EXTBlock, and rhigh without nSD, so
the script lists their boxes in build/layout/CELL.marks and
scripts/layout_marks.py adds them to the GDS with the KLayout module.

Results
-------

From `signoff run signoff/sense_amp.toml` on the layouts of commit
55539b4's tree with the VZREF pull-up at 12 uA, every corner of the
specification, and for trim_dac from `signoff run signoff/sense_amp.toml
--only drc,lvs` on its source-switched version
(doc/failures/trim_dac_drawn_steps.rst); the input resistance is
simulated on the extracted cdu (capacitance only) with benches/rin_cdu.sp.
The wiring capacitance of the earlier table is not measured again.

============ ========= ========= ============
Cell         DRC       LVS       Area (um2)
============ ========= ========= ============
colmux       clean     match     803
sa_latch     clean     match     831
trim_dac     clean     match     13,766
cdu          clean     match     56,486
============ ========= ========= ============

The input resistance of the extracted cdu with modelled column loads is 414
to 579 ohm (worst at sf_hot) against the specification's 1 kohm. The
testbench drives P and N through the drawn colmux, with 200 fF per bitline
for the row load and the access-device junctions, and a 20 uA cell current
on one side in the read and test states.

The models configuration (signoff/tinyreadpath.toml) simulates all four
leaves as extracted in every whole-circuit bench (access, checkerboard,
current, rin, stability, startup, trim); only the wires between the leaves
keep their estimated loads in spice/sense_core.spice. Drawing them moved
several figures, and each move has its note: the latch offset
(doc/failures/latch_drawn_offset.rst), the VZREF and VPRE loops
(doc/failures/vzref_loop_hot.rst), the supply current and the trim
residual (signoff/pending). The LU.b and wide-metal figures below are from
`make layout-rules` on the same layouts.

`make layout-rules` prints two figures of each GDS for the datasheet, from
scripts/layout_rules.tcl, and signoff's DRC stays the judge of both rules:

============ ============================== ==================================
Cell         Worst N+ to substrate tie (um)  Least spacing beside wide metal
============ ============================== ==================================
colmux       no N+ outside NWell             no wide metal
sa_latch     3.10                            no wide metal
trim_dac     1.52                            no wide metal
cdu          6.70                            3.0 um (Metal5 capacitor plates)
============ ============================== ==================================

The limits are 20 um for LU.b, and 0.22 um (Metal1 over 0.3 um wide) or
0.24 um (Metal2 to Metal5 over 0.39 um wide) over a parallel run above 1 um.

The planted fault tests/faults/layout_dac_drain.patch sends the drain stub
of one DAC unit part (MUZ1/b) to its source track SZ1 instead of Z. LVS on
trim_dac catches it (30 PMOS in the layout against 29 in the schematic,
`signoff run signoff/sense_amp.toml --only lvs` on the patched layout).

`make doc/plots/sense_amp_layout.png` draws the four cells side by side
(cdu, trim_dac, sa_latch, colmux from the left).

Not done yet
------------

The cdu is large for its function, because the resistors stand upright and
the capacitors sit in rows of their own. Every finger and every dummy of a
drawn device is its own extracted device (245 in the cdu against 92 in its
schematic), which more than doubles the simulation time of the benches
that hold it (doc/ci_time.rst).
