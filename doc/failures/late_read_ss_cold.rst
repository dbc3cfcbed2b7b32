Read of 0 too late at ss_cold
=============================

At ss_cold the access bench read 0 as 1 after four reads of 1, at 0 C and
at 100 C. The value was right, but DOUT crossed VDD/2 about 0.1 ns after
the word line had fallen, which is where the bench samples it. Three delays
added up. The delay cell in colctl held the mux input and the Z reset until
0.68 ns after CLK, so Z had integrated for only about 0.8 ns at the strobe.
PRE_N, an inv_4 on 60 fF behind a nor2_1, crossed 90 % only 0.5 ns after
CLK. And the latch needed 0.55 ns from SAEI to DOUT, because its 6 um input
pair had little overdrive at a 0.6 V common mode and DOUT fell through a
0.6 um NMOS stack of the set-reset latch.

Fix: the delay cell is a buf_2, the precharge gate a nor2_2 with an inv_8,
so the mux and the Z reset follow CLK (at VDD/2 on the pin) by 0.32 ns at
tt. The latch has a 12 um input pair on a 10 um tail, 1.5 um
regeneration devices and a faster set-reset stage (2.5 um pull-ups, 1.2 um
stacks, 1 um keepers). Alone at ss_cold it resolves 20 mV in 0.29 ns (DOUT
rising) and 0.39 ns (DOUT falling), against 0.45 and 0.61 ns before. The
access bench now reads every value at ss_cold, with an access time of
1.97 ns at 0 C and 1.98 ns at 100 C.

This was not enough for the checkerboard. At ss_cold it still reads 75 of
80 bits, because five reads of 0 latch 2.0 to 2.05 ns after the word line
rises, just after it falls; reads of 1 take 1.86 to 1.93 ns. A second
attempt moved the strobe 0.05 ns earlier and drove SAEI with an inv_4. The
access time at ss_cold fell from 1.99 to 1.95 ns, but the checkerboard
still read only 76 bits, so the attempt was not kept. The row stays open.

Runs: access at ss_cold, 0 C and 100 C, schematic, before and after; the
latch alone at ss_cold with 20 mV at a 0.6 V common mode; checkerboard at
ss_cold for the final design and for the second attempt.
