trim_ctrl clocked in every read
===============================

With trim_ctrl wired into the top level, the current bench at tt gave
562.1 uA against 503.6 uA before, and trim_ctrl alone 58.0 uA, although it
only passes FUSE_IN to the DAC in normal reads. Its eight flops took CLK
through eight clock inverters, which switched every cycle with the flops'
clock stages, and a buffer that had been added to take those inverters off
CLK drew 11.5 uA of it. Without the buffer, the inverters' load on CLK made
the bench's clock edge slower and opened the column-0 mux 0.10 ns later at
ss_cold and 100 C.

Cause: the registers were clocked whether or not a search could run.

Fix: an sg13g2_lgcp_1 on the inverted clock gates the registers while TM
and the search state are low, so CLK drives one inverter. trim_ctrl draws
5.3 uA at tt in the current bench (510.8 uA in all, CI run on commit
cbc155f). The gate's 0.36 ns of clock latency then left TRIM3 0.16 ns late
against the flow's output budget of 0.2 ns before CLK rises; TRIM and HALF
need only settle before ZRST releases Z, so flow/logic.sdc holds them to
CLK's rise (doc/flow.rst).
