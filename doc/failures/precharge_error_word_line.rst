Bitlines with a cell current droop before the mux opens
========================================================

The access bench measures precharge_error_mv on every bitline of the
group when the column-0 mux input starts to open. After the VPRE recharge
fix (vpre_recharge.rst) the lines without a cell current sat within 5.1 mV
of the clamp, but the row still read 45 to 52 mV at tt on the schematic.
The word line rises about 0.1 ns after CLK, while colctl opened the mux
0.3 to 0.45 ns after CLK: for that time each cell on the word line draws
its read current from a bitline that nothing holds, and the selected and
half-selected lines droop by about 30 mV or more before the CDU clamps the
selected pair.

Attempt 1 (kept): colctl gates the mux select, the dummy select and the Z
reset with PRE_N itself, so they follow the precharge release by one gate
instead of a delay cell. The worst error fell to 21.6 to 27.0 mV at tt on
the schematic (access run on commit a00dd1e), and access time fell from
1.65 to 1.47 ns at tt. With the four leaves drawn and extracted it is 29.5
to 37.2 mV at tt, 27.0 to 33.0 mV at ss_cold and 25.9 to 33.1 mV at sf_hot
(access runs on commit 55539b4's tree).

What is left: the half-selected lines keep drooping through the whole
access, since only column 0 is clamped, and the selected line droops
between the word-line rise and the mux opening. Meeting 5 mV needs the
mux to open before the word line rises, which the row decoder's timing
sets and this macro does not control, or a clamp on every column.

Status: open and listed in signoff/pending with the measured figure.
