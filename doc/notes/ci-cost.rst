Whole CI run over its CPU time
==============================

1. Failure
----------

The whole ``.ci/run`` of a4a520c, on a clean clone with an empty HOME and
8 cores, took 386.9 CPU-minutes (23,015 s user and 199 s system) and 77.1
minutes, where a two-core machine must end CI within 120 minutes and the
run is therefore held to 200 CPU-minutes.

2. Where the time goes
----------------------

Every simulation runs on one thread, so each run's CPU time is about the
span of its run folder's file times. Summed by bench, from the run folders
of that whole run:

=================================== ====== ==============
Bench                               Runs   CPU-minutes
=================================== ====== ==============
spurs (characterisation and model)  31     152
agreement (characterisation and a   3      77
340 ns whole-circuit run)
tap, 284 ns                         3      57
hold, 200 ns                        3      43
band, 115 ns                        3      24
backend, startup, frontend          9      19
load_offset, stability, noise,      17     4
sequencer
planted faults                      3      8
=================================== ====== ==============

The rest, about 3 CPU-minutes, is the tests, the builds and the bank's own
configuration. The whole-circuit runs (tap, hold, band, the agreement
record and start-up) come to about 190 CPU-minutes and the
characterisation samples to about 170.

3. What was done
----------------

- Characterisation transient: a 250 ps step limit, about a tenth of a
  sample; trtol at 14 and device bypass were tried and left out, because
  they moved the figures (note "Characterisation transient too slow to
  read with eight extracted banks", section 5).
- Agreement bench: a two-frame window was tried and left out, because the
  third harmonic's alias moves it by up to 0.26 dB (note "Agreement bench:
  fit window and the drift at ss_cold").
- The bank's extraction with its parallel fingers merged into devices
  with nf, in every run of the tap and in the characterisation's own
  banks: 304 transistors a bank become 106 and the figures stay (note
  "Extracted bank with its fingers merged"). A whole-circuit run takes
  about a quarter less, a spurs sample about a fifth less.

4. The whole run after these changes
------------------------------------

The whole ``.ci/run`` of acc9527, on a clean clone with an empty HOME and
8 cores, took 236.3 CPU-minutes (14,069 s user and 108 s system) and 46.4
minutes. The same reading of the run folders gives:

=================================== ====== ================ ==============
Bench                               Runs   CPU-minutes      a4a520c
=================================== ====== ================ ==============
spurs                               31     101              152
agreement                           3      47               77
tap                                 3      27               57
hold                                3      20               43
band                                3      12               24
backend, startup, frontend          9      17               19
load_offset, stability, noise,      17     2                4
sequencer
planted faults                      3      4                8
=================================== ====== ================ ==============

A second whole run, of e8c5020, with the same circuits and benches (the
cap circuits of the characterisation no longer merge the already merged
bank again) took 256.5 CPU-minutes (15,264 s user and 125 s system) and
52.0 minutes, so the figure moves by about a tenth from run to run.

A whole-circuit run now takes about half its earlier time (tap at tt 537 s
against 1137 s), more than the quarter that single runs beside two to ten
others showed, and a spurs sample 162, 209 and 215 CPU-s on average at tt,
ss_cold and ff_hot against 283 to 296.

5. Status
---------

Not met: 236.3 against 200 CPU-minutes, after three recorded attempts (the
step control of the whole-circuit benches, note "Step control of the
whole-circuit benches" section 6; the characterisation's and the agreement
bench's settings above; the merged bank). The spurs samples and the
agreement bench's characterisations are now 110 of the 236 CPU-minutes,
and a sample still spends most of its time in one 124 ns transient of all
eight paths with their clocks, recombiner and driver. Within the budget
they would have to come down by about a third, which needs a
characterisation built otherwise (for instance the per-path mismatch from
operating points and one shorter transient for what the paths share),
checked against the present one at three corners.

6. With the harmonic and flow benches
-------------------------------------

The whole ``.ci/run`` of 7ce1cce, on a clean clone with an empty HOME and
8 cores, took 321.4 CPU-minutes (19,123 s user and 160 s system) and 62.4
minutes. It adds the harmonic bench (three 292.5 ns whole-circuit runs)
and the sequencer's flow, and runs the rebuilt stage 1 with its rail.
Three block benches of ``make crossed`` ran beside it for its first 20
minutes. The same reading of the run folders gives:

=================================== ====== ================ ==============
Bench                               Runs   CPU-minutes      acc9527
=================================== ====== ================ ==============
spurs                               31     115              101
agreement                           3      52               47
tap                                 3      37               27
harmonic                            3      37               none
hold                                3      25               20
band                                3      21               12
flow                                1      10               none
backend, startup, frontend          9      16               17
load_offset, stability, noise,      17     3                2
sequencer
planted faults                      3      6                4
=================================== ====== ================ ==============

Every whole-circuit run took about two fifths longer than in the run of
acc9527. One deck run side by side on both circuits under the same load
took about 6 % longer with the rebuilt stage 1, so most of the rise is the
machine's load. The budget stays missed and on the pending list.
