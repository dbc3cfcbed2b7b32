Logic through the OpenROAD flow
===============================

colctl and trim_ctrl are placed and routed together by the kit's stock
OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2). scripts/flow.tcl
writes a small top, logic_top, that holds both blocks with their ports
joined by name, so CLK and TM are shared as they are at the top level of the
read path. One run of the flow then costs about half of what two runs
would, because most of a run on blocks this small is the start-up of each
step. Adding a block is one more name in the script's block list.

The flow is run by signoff as the command bench flow::

    signoff sim signoff/tinyreadpath.toml flow --corner tt --out /tmp/flow/sim -j 1

or by hand with a run folder of our own::

    tclsh scripts/flow.tcl /tmp/flow/run

Everything the flow writes goes under that folder ($SIGNOFF_DIR in a
bench): the generated top, the config.mk handed to ORFS, its logs, reports
and results, and flow.log. The script stops with exit 1 when make, yosys or
openroad fails, and when a report is missing or a line of it can't be read.

Settings
--------

The constraints are in flow/logic.sdc and the hooks the flow sources are in
flow/. The settings that differ from the platform's defaults are these.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - CORNERS
     - slow fast
     - the kit's sg13g2_stdcell Liberty at 1.08 V, 125 C and 1.32 V, -40 C;
       synthesis maps to the typical one
   * - HOLD_SLACK_MARGIN
     - 0.05 ns
     - hold is repaired past zero at both corners
   * - DIE_AREA, CORE_AREA
     - 96 x 96 um, core 60 x 60 um
     - the platform's TopMetal1 stripes need a core wider than 40 um
   * - BUFFER_PORTS_ARGS
     - -outputs
     - no input buffers, which saves 0.1 ns on DOUT
   * - CTS_ARGS
     - cluster size 8, buffers 100 um apart, -apply_ndr none, -clk_nets CLK
     - see below
   * - MAKE_TRACKS, FASTROUTE_TCL
     - flow/tracks.tcl, flow/fastroute.tcl
     - tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the
       cells' grid; layer adjustment 0.3
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells; flow/pre_detail_route.tcl places them before
       detailed routing, so the router sees them
   * - PWR_NETS_VOLTAGES
     - empty
     - no IR drop analysis
   * - NUM_CORES
     - 1
     -

The SDC clocks CLK at 4 ns with 0.1 ns setup and 0.05 ns hold uncertainty
and a 5 % derate, early and late. Inputs from registers outside change
0.1 to 1.0 ns after CLK rises, counted from the mean clock arrival at our
own registers (at_mean_arrival from /opt/signoff/sdc.tcl), and every output
must settle 0.2 ns before the next rising edge, where the next access
starts. SAE (1.2 ns after CLK rises at the pin) and DOUT (1.2 to 1.8 ns)
count from the CLK pin, because they come from the bench and from the sense
latch rather than from a register behind our tree. DOUT at 1.8 ns is the
specification's 0.2 ns before the word line falls.

Clock tree and colctl's own cells
---------------------------------

colctl places its clock gates and output drivers by hand and marks them
``(* keep *)``. Left to the stock flow, the buffer removal deleted the delay
buffer u_delay, the resizer changed gate sizes, the clock tree cloned
u_pre_drv seven times and put a buf_16 on the precharge net, and every
colctl output got a buf_2 after its sized driver. flow/keep.tcl reads the
marks from the synthesised netlist and sets dont_touch on the 28 kept cells
and the nets they drive, from floorplan on. The 14 of them that take CLK
itself are released for the clock tree only (flow/pre_cts.tcl) and held
again right after it (flow/post_cts.tcl), so CLK reaches them through tree
buffers while their types and output nets stay as in the RTL.

TritonCTS crashes (signal 11 in separateMacroRegSinks) on a clock net that
drives gates and an output port at once, which PRE_N does, so the tree is
built on CLK alone (-clk_nets CLK). Repair after a tree built with the
default non-default rules stops with ODB-0445, hence -apply_ndr none.
After the tree, flow/post_cts.tcl reads the SDC again with the tree built,
so the input budgets take their reference pin, and then repairs timing
(SKIP_CTS_REPAIR_TIMING = 1 in the flow).

OpenSTA infers no clock gating check on colctl's gates, because they drive
ports and no register. The flow therefore does not judge whether a select's
enable stays put while CLK is high at its gate. In the routed netlist the
latches take CLK from their own branch of the tree, so this ordering is not
the one the transistor benches simulate (mk/logic.mk's netlist, where CLK
reaches latches and gates alike), and nothing checks it yet.

Results
-------

Figures after detailed routing, with parasitics from OpenRCX, from
`signoff sim signoff/tinyreadpath.toml flow --corner tt` on commit 7d9444b,
with DOUT one gate from trim_ctrl's code flops and trim_ctrl's clock gated
(the routed netlist of the flow, not the transistor netlist of
mk/logic.mk):

======== ============= ============
Corner   Setup slack   Hold slack
======== ============= ============
slow     +0.0164 ns    0.1044 ns
fast     +0.2432 ns    0.0749 ns
======== ============= ============

Detailed routing ends with 0 violations. On commit 4964cf8, before the
clock gate, the design had 149 cells besides 469 fillers, 1773 um2 in the
60 um core. The run took 61.4 CPU seconds
(50.4 user, 11.0 system) in 58 s, one thread; global and detailed routing
take 25 s of that.

The paths from DOUT into trim_ctrl's code flops missed by 0.24 ns until
DOUT reached the flops through one gate (doc/failures/flow_dout_setup.rst).
With the clock gate, the worst setup path runs from trim_ctrl's DONE flop
to TRIM3 through the gate's 0.36 ns of clock latency. TRIM and HALF steer
the DAC and have to settle only before ZRST releases Z, at least 0.2 ns
after CLK rises, so flow/logic.sdc holds them to CLK's rise instead of 0.2 ns
before it. The run above took about a minute on one thread.
