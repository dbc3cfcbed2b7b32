Time step profile of the read benches
=====================================

The checkerboard at ss_cold ran 21 minutes in the first CI run and 8.6
minutes on the schematic after the colctl changes, over the 8-minute cap
for one run. Its deck was cut to the first 24 ns (one cycle of precharge
and five write cycles) and run at ss_cold on the schematic with ngspice's
`rusage all`, with three largest steps and two tolerances:

============================ =========== ============ =========== ===============
Options                      Time steps  Rejected     Newton      Transient (s)
                                                      iterations
============================ =========== ============ =========== ===============
reltol 1e-4, step 20 ps       1812       235          5653        37.7
reltol 1e-4, step 50 ps       1403       302          4782        32.7
reltol 1e-4, step 200 ps      1281       350          4547        29.7
reltol 1e-3, step 20 ps       1353       35           3976        32.8
reltol 1e-3, step 200 ps      514        81           2010        11.2
============================ =========== ============ =========== ===============

Every iteration costs about 6.7 ms, nearly all of it in the PSP device
models of about 1,100 transistors (colctl's standard cells 302, the array
384, the sense core 172); the time steps are not small (15 ps on average at
reltol 1e-4). The largest step alone saves a fifth. The tolerance saves the
rest: at reltol 1e-3, ngspice's default, and a 200 ps cap, the run takes a
third of the iterations. The same options in the deck's own `.options`
line, after signoff's header, gave the same counts.

The access and checkerboard decks now use reltol 1e-3 and a 200 ps cap
(scripts/gen_benches.tcl); every other bench keeps the project's reltol
1e-4. The two settings were compared on the merged design with the drawn
leaves extracted:

=================================== ================== ===================
Run                                 reltol 1e-4, 20 ps reltol 1e-3, 200 ps
=================================== ================== ===================
access, tt, 0 C: t_access_ns         1.6889            1.6806
access, tt, 0 C: precharge_error_mv  38.21             37.17
access, tt, 100 C                    same read missed  same read missed
checkerboard, ss_cold: bits_correct  64                64
checkerboard, ss_cold: minutes       11.3              4.9
access, tt (2 runs): minutes         5.4               2.8
=================================== ================== ===================

The access time moved by 0.5 %, and both settings read and missed the same
bits (the misses came from the drawn latch's offset, fixed since:
doc/failures/latch_drawn_offset.rst).

The trim bench
--------------

With the drawn leaves extracted, the cdu holds 245 devices instead of 92
(each finger and each dummy is its own device), and a trim sample took 2.6
CPU-minutes at reltol 1e-4 and a 25 ps step, 104 CPU-minutes for the 40
samples. A 100 ps step alone gave 2.1 minutes and the same flip points
within 0.25 uA. With reltol 1e-3 and a 100 ps step a sample takes 1.3
CPU-minutes. Eight samples were run both ways (reltol 1e-4 with a 25 ps
step against reltol 1e-3 with 100 ps, extracted leaves, tt):

======== ====== ======================================================
Sample   Code   Flip points (uA): nominal, untrimmed, four extremes
======== ====== ======================================================
1        0, 0   1.375 / 0.875, 4.525 / 4.275, up to 0.5 apart
2        3, 3   -2.625 / -2.625, 1.015 / 0.765, up to 0.75 apart
3        0, 0   0.375 / -0.125, 4.025 / 4.275, up to 0.5 apart
4        3, 3   -1.625 / -2.125, 1.765 / 1.515, up to 0.5 apart
5        7, 7   -1.125 / -0.625, 0.835 / 0.585, up to 0.5 apart
6        0, 0   7.625 / 7.125, 10.775 / 10.525, up to 0.5 apart
7        3, 3   -1.625 / -2.125, 2.015 / 1.515, up to 0.5 apart
8        0, 0   2.875 / 2.625, 6.525 / 6.775, up to 0.5 apart
======== ====== ======================================================

Every sample found the same code, and the flip points moved by up to
0.5 uA (0.75 uA once), in both directions; the worst residual of the
eight was 7.75 uA at 1e-4 and 7.25 uA at 1e-3. The trim bench now runs at
reltol 1e-3 and a 100 ps step. A residual near the 1.5 uA limit carries
this uncertainty, so a design that comes near the limit needs its trim
run repeated at reltol 1e-4 with `make trim-precise`, outside CI.

The first clean-clone CI run with the drawn leaves (commit a94666d) took
108 CPU-minutes and 16 minutes on 8 cores; the sum of its run folders was
46.0 CPU-minutes for trim, 20.5 for the checkerboard, 12.6 for stability,
10.8 for access, and 10.3 for current, startup, rin and headroom together,
and `make headroom` ran 25 operating points (about 6 CPU-minutes). Three
changes followed: `make headroom` runs the nine points that the two rows
name; the current bench uses the read benches' tolerance (503.8 against
503.3 uA at tt); and a trim sample whose code ends at 0 or 15 bisects its
nominal flip point over the wide range at once, since the window around 0
cannot hold it (18 of 40 samples ended at code 0). A 200 ps step in the
trim bench was tried too: two of four samples found a different code (5
against 3), so it was not kept. reltol 1e-3 in the stability bench gave the
same phase margins but saved under a tenth of its time, so it was not kept
either. The README's CPU table is from the final CI run.

Runs: the cut checkerboard deck at ss_cold, schematic, five settings;
access at tt and checkerboard at ss_cold, extracted leaves, both settings;
trim at tt without mismatch (three settings), with eight samples (two
settings) and with four samples (100 and 200 ps), extracted leaves;
stability and current at tt at reltol 1e-3; the CI run on commit a94666d.
The CPU time of every bench in the final CI run is in the README.

Operating points
----------------

The final CI run on commit 9d95f32 took 121.6 CPU-minutes. Its stability
runs took 2.9 minutes each, although the 70 AC sweeps of a run take about 4
seconds together: ngspice solves the operating point again before every
AC sweep, from nothing, and each solution failed its direct Newton
iterations and took 200 to 500 iterations of gmin stepping (`rusage all`
on the tt run: 210 iterations for the first state, 523 once the word line
is high; about 5 ms an iteration). The cells of rows 1 to 15 also ended at
their metastable point, since no resistor holds them. The rin and headroom
benches, which share one fixture, and the trim bench's five transients a
sample did the same.

Starting guesses (`.nodeset`) for the main nodes and for every cell, the
latch and the phase outputs, rounded from the operating point at tt, bring
each op to 40 to 110 iterations. At 1.08 V a second set, between the
points of ss_cold and sf_hot, serves those two corners; fs_cold needs
guesses that ss_cold does not converge from, so it still steps gmin. Lines
that a mux or precharge state connects or leaves floating get no guess,
since a wrong one put the op back into gmin stepping. The guesses are
released after the first pass, so the solution is the circuit's own: the
phase margins and Rin came out equal to those without guesses (stability
at tt, extracted leaves: 73.935 and 52.513 degrees both ways; rin at tt,
ff_hot and ss_cold within 0.1 ohm of the CI run on 9d95f32, whose trim DAC
was the steering one).

=========================== ========================= =====================
Run (extracted leaves)      CI run on 9d95f32 (s)     With guesses (s)
=========================== ========================= =====================
stability tt, ff_hot        147, 198                  50, 59
stability ss_cold, sf_hot   170, 155                  47, 68
stability fs_cold           193                       about 180
rin tt, ff_hot, ss_cold     34, 40, 39                6, 10, 9
rin sf_hot, fs_cold         31, 39                    13, 40
=========================== ========================= =====================

The times with guesses are the wall times of runs made two to six at once
on the 8 cores, as in CI.

The trim bench changed in four ways, each checked on the matched part at
tt (extracted leaves, one ngspice run alone on the machine) against the
deck before it: the first cycle starts at 4 ns instead of 8 ns (the op
holds the precharge state already); each extreme alters the two supplies
and the phase sources and starts a new transient instead of reading the
netlist again (the same flip points to the last digit, 55.6 against 50.8
seconds); the untrimmed point and the extremes end in a bracket of 0.5 uA,
the spread that the read tolerance gives anyway, while the nominal point
keeps 0.25 uA; and the starting guesses above (38.5 seconds). Eight
samples with mismatch found the same codes as before the brackets changed,
with flip points within 0.375 uA, except two extremes that moved by 1.4
and 1.6 uA; bisecting one of them three times in a row gave +2.06, -0.06
and +0.69 uA, so at 1.08 V and 0 C a decision depends on the ones before it
by that much (doc/failures/trim_dac_drawn_steps.rst), more than the
bracket.

Runs: stability and rin at every corner, trim at tt with eight samples and
without mismatch, all with the source-switched trim DAC and extracted
leaves; `rusage all` on decks cut from the stability and trim runs.

The clean-clone CI run on commit 95f3ae6, with all of these and the
source-switched DAC, took 90.3 CPU-minutes and 14.0 minutes on 8 cores
(trim 35.7, checkerboard 25.6, access 10.9, stability 6.8 CPU-minutes by
the wall times of their run folders; the README's CPU table has the rest).
The final run, on commit 44d995f (the cell guesses moved into one shared
file), took 88.5 CPU-minutes and 13.7 minutes, with the same figures.

The trim controller in the read benches
---------------------------------------

trim_ctrl's 52 cells add about 450 transistors to every whole-circuit
bench, where they only pass FUSE_IN, and ngspice evaluates them at every
iteration like the rest. The first pattern of the checkerboard at ff_hot
(extracted leaves) took 164.7 s of analysis with trim_ctrl and 127.0 s with
TRIM driven by four kit buffers instead, at nearly the same iterations
(16,000 and 15,740) and time points (4,085 and 4,057), so the controller
costs about 30 % in every read bench.

The same pattern took 151.2 s with a truncation tolerance of 14 instead of
7, 137.3 s with trapezoidal integration, and 121.3 s with both, where the
rejected time points fell from 724 to 206 of about 2,500. The read benches
now run with both. With them the checkerboard read 80 of 80 bits at ss_cold
and ff_hot (4.3 and 4.2 minutes a run, three runs at once), and access at
ss_cold gave 1.9330 and 1.9368 ns at 0 and 100 C against 1.9328 and 1.9403
ns with gear; the bitline swing moved from 47.38 to 50.62 mV at 0 C and the
precharge error from 36.80 to 36.31 mV.

Runs: the first checkerboard pattern of run.sp at ff_hot in four settings,
`rusage all`, three or four at once; checkerboard at ss_cold and ff_hot and
access at ss_cold through `signoff sim` with trim_ctrl's clock gate, in a
copy of commit 6c2f2d7's tree with the read options changed.

The CI run on a clean clone of commit cbc155f, with the column model, the
logic and its flow, trim_ctrl in every whole-circuit bench and these
options, took 93.0 CPU-minutes and 13.3 minutes on 8 cores (trim 34.3,
checkerboard 22.1, access 11.4, stability 6.3, model 5.0 CPU-minutes by the
wall times of their run folders; the README's CPU table has the rest).
The final run, on commit a441b85, took 82.6 CPU-minutes and 11.8 minutes,
with the same value for every row.
The last, on commit e153ffc, took 95.2 CPU-minutes and 13.7 minutes, with
the same values except cell_read_current (12.75 against 12.756 uA), whose
cell current the model bench now takes once, at 1 ns.

Room for the reads after reads
------------------------------

The access bench now opens with 20 reads of a checkerboard without writes
(doc/failures/latch_reset_memory.rst) ahead of its own reads, 29 cycles
instead of 13. As a deck of its own, that sequence added 21.6 CPU-minutes
to the CI run on a clean clone of commit a71d301 on this machine, where
the benches that did not change ran about 1.5 times as long as in the run
on e153ffc above (checkerboard 38.4 against 24.8, stability 9.4 against
6.1, model 9.3 against 6.0 CPU-minutes). These changes took the time back:

- Starting guesses for the operating point (benches/op_guesses.spice,
  made by scripts/gen_guesses.tcl from the op_point deck at tt and at
  fs_cold, `make guesses`). Without them the op of every whole-circuit deck
  stepped gmin, about 580 Newton iterations and 20 of the 150 seconds of a
  20-read deck at tt; a run to 10 ps then took about 690 iterations in all,
  and with the guesses 120 to 210, and in the CI run on 61cdae9 no access
  or checkerboard run stepped gmin at any corner. Only
  the nodes of the top level are guessed: guesses of the bench's drivers
  from one deck sent another back to gmin stepping. They hold for the read
  benches' code and for a deck whose inputs rest low at the op, so the
  latched inputs now take the first cycle's values 0.3 ns after the start;
  the checkerboard, whose first cycle is a write, then converges directly
  as well. model_read (code 8), selftrim and the split current bench keep
  gmin stepping.
- One deck for the access reads and the reads after reads, which saves an
  operating point and a start-up cycle a run; the reads of the old access
  deck that the new sequence already holds are not repeated.
- The current bench caps its step at 200 ps instead of 20 ps: 94 s against
  168 s at tt, 512.14 against 511.98 uA.
- The trim bench bisects the untrimmed point of a sample at code 0 or 15
  over the wide range at once, and predicts the others with the measured
  input step of 0.65 uA.

The CI run on a clean clone of commit 61cdae9 took 20.6 minutes on 8 cores
and 147.9 CPU-minutes here (access 27.9, checkerboard 32.2, trim 50.8
CPU-minutes by the wall times of their run folders), and the final one, on
47c952b, 18.7 minutes and 133.1 CPU-minutes (access 28.2, checkerboard
28.3, trim 42.4) with the same value for every row. The benches that the
runs share with the run on e153ffc took 1.43 and 1.35 times as long there
as on e153ffc; scaled by that, the two runs are about 103 and 99
CPU-minutes against the plan's 100, at the limit. The README's CPU table
has every bench of the final run.

Tried and not kept, each on this machine with the drawn leaves extracted:

- The trim bench with the read benches' trapezoidal integration and a
  truncation tolerance of 14: 8 samples at tt found the same codes with
  flip points up to 1.0 uA apart, in 11 % less time, but in the CI run on
  a71d301 one sample of 40 stopped with "timestep too small" at 1.32 V and
  0 C. A 200 ps step on top saved 3 % more and changed one code of eight.
- A truncation tolerance of 28 in the read benches: 6 % and 1 % less time
  at ss_cold, 100 C and tt, 0 C, and Z - ZB at the strobe moved by up to
  4 mV.
- abstol 1e-10 and vntol 1e-5 in the read benches: the same iterations
  (7,118 against 7,194).
- A full set of guesses from the stability bench's own op at fs_cold:
  every op there still stepped gmin.
