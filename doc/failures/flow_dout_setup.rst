DOUT into trim_ctrl misses setup in the flow
============================================

The flow of the logic (doc/flow.rst) ends with -0.2443 ns of setup slack at
the slow corner and -0.0315 ns at the fast one (signoff sim of the flow
bench on commit 4964cf8). Every failing path starts at DOUT and ends at one
of trim_ctrl's code flops (FUSE[3:0]), which take DOUT at the falling edge
of CLK.

DOUT is the sense latch's decision. The specification has it valid 0.2 ns
before the word line falls, and the word line falls with CLK, so the SDC
gives DOUT 1.8 ns after CLK rises. The flops see the falling edge after the
clock tree (0.43 ns at slow, 0.18 ns at fast) and need 0.1 ns of
uncertainty and their setup time, which leaves this much for the logic
after DOUT:

======== =========== =============== =========
Corner   Available   DOUT to flop D  Slack
======== =========== =============== =========
slow     0.33 ns     0.57 ns         -0.24 ns
fast     0.20 ns     0.23 ns         -0.03 ns
======== =========== =============== =========

Synthesis maps the keep-or-take choice of each code bit as a flop enable,
so DOUT first goes into the shared enable (nand3b_1 with TM and the search state),
which drives all four bit multiplexers (nor3 and a21o each). The enable's
fanout of four costs a buffer that repair_timing inserts.

Attempt 1: the stock flow, with a buffer on every input port. -0.3604 ns at
slow and -0.0792 ns at fast; the input buffer on DOUT alone took 0.1 ns.

Attempt 2: no input buffers (BUFFER_PORTS_ARGS = -outputs, kept). -0.2443
ns at slow and -0.0315 ns at fast.

Attempt 3: ABC aimed at 300 ps instead of the 4 ns period
(ABC_CLOCK_PERIOD_IN_PS), so that it maps for depth everywhere. The netlist
and the slack came out unchanged, because the enable structure is fixed
before ABC runs. Not kept.

OpenROAD's restructure -target timing on the cone after the clock tree
stopped with signal 11 in rmp::Restructure::getEndPoints, and it is no part
of the stock flow anyway.

The miss is in the RTL rather than in the flow. DOUT must reach the flops
through one gate (each bit's next value as a function with DOUT last, for
example code | (~DOUT & select) with select from the flops), or be sampled
at a later edge. rtl/trim_ctrl.sv notes that a tester may stretch the high
phase in test mode, but the SDC times the 4 ns clock of the specification.

Fix: each code flop now takes its next value from one placed gate with DOUT
on its fastest input (an o21ai per bit, kept through synthesis and the
flow), Y = ~((DOUT | ~decide) & (decide | ~keep)), where decide and keep
come from the flops. Before trim_ctrl's clock gate, the flow then ended with
+0.0302 ns of setup slack at slow and +0.1194 ns at fast, hold 0.0701 ns,
no route violations. With the gate (commit 7d9444b) it ends at +0.0164 ns
and +0.2432 ns, hold 0.0749 ns, and no route violations (doc/flow.rst). The
logic bench and the reset test pass on the RTL and the gates, and the
planted fault trim_half_adds is caught (566 failures).
