Charge budget at the strobe
===========================

The read is a charge budget, not a settling target: the cell current,
copied into Z and ZB, must leave enough Z - ZB at the one fixed strobe for
the latch to decide before the word line falls. The strobe comes 1.2 ns
after CLK (SAEI crosses VDD/2 1.33 to 1.43 ns after the word line); the
word line is high for 2 ns.

What the column gives
---------------------

Z - ZB at the SAEI crossing in the access bench, with the four drawn
leaves extracted (capacitance only) and the fuses at code 4, the matched
part's code. The bench reads a checkerboard without writes first (values
after reads of the same value and of the other, on columns 0, 1, 2 and
3), then reads after four reads of the other value and after writes: 27
reads a run. The first column is the weakest read of 1, the second the
weakest read of 0, the last the slowest DOUT, counted from the word line's
rise (the word line is high for 2.01 ns).

============== ============ ============ ===========================
Corner, temp   Reads of 1   Reads of 0   Slowest DOUT
============== ============ ============ ===========================
tt, 0 C        +48.6 mV     -52.8 mV     1.613 ns
tt, 100 C      +23.3 mV     -30.1 mV     1.631 ns
ss_cold, 0 C   +18.4 mV     -22.9 mV     1.953 ns (first read)
ss_cold, 100 C +5.9 mV      -16.6 mV     1.976 ns (1 after four 0s)
ff_hot, 0 C    +100.1 mV    -102.6 mV    1.482 ns
ff_hot, 100 C  +47.6 mV     -53.8 mV     1.499 ns
sf_hot, 0 C    +28.4 mV     -37.3 mV     1.857 ns
sf_hot, 100 C  +12.7 mV     -23.3 mV     1.857 ns
fs_cold, 0 C   +34.3 mV     -39.5 mV     1.768 ns
fs_cold, 100 C +14.5 mV     -23.2 mV     1.777 ns
============== ============ ============ ===========================

The reads of 0 are larger than the reads of 1 by a common offset, 5 mV at
ss_cold and 100 C: the code fused at 1.2 V and 27 C does not hold the flip
point there, so the weakest read of 1 has +5.9 mV while the signal itself,
half the difference, is about 11 mV. A read moves by up to about 1.5 mV
with the value read before it (3.5 mV at tt and 100 C), the part that the
latch's reset leaves (doc/failures/latch_reset_memory.rst); the weakest
reads of 1 are those right after a read of 1.

What the latch needs
--------------------

The extracted sa_latch alone at ss_cold (1.08 V, 0 C), its inputs through
2 kohm onto 122 fF at 0.71 V and its strobe through colctl's gates, each
trial after a decision of the other sign (the model bench's latch deck),
decides 20 mV in 0.41 to 0.45 ns, 6 mV in 0.59 to 0.60 ns and 2 mV in 0.74
to 0.81 ns from the strobe. Its offset is within 0.1 mV at four corners and
-0.7 mV at ff_hot.

Margin
------

Every read of the access bench is right at every corner at 0 and 100 C,
and the checkerboard reads 80 of 80 bits at every corner. The weakest read
of 1, +5.9 mV at ss_cold and 100 C, lies about 6 mV from the latch's
threshold, and the slowest read there settles 0.03 ns before the word line
falls, short of the 0.2 ns that the plan aims at (signoff/pending). DOUT
holds its value until the next strobe, and the bit is taken where the next
word line rises.

Runs: the CI run on a clean clone of commit 61cdae9 (access, checkerboard
and model benches, drawn leaves extracted).
