Harmonic bench: tone, window and read instants
==============================================

1. Failure
----------

Three choices in the first cut of the harmonic bench gave figures that
did not belong to the tap in steady state.

- Tone. At f0 the third harmonic folds to 95.3125 MHz. A joint fit of DC,
  f0 and its folded harmonics over 64 slots read a -45 dBc harmonic as
  -43.0 dBc when the paths alternate 0.5 % high and low, and 112.5 MHz
  over 80 ns read it as -42.9 dBc with a path gain spread of 2 %
  (synthetic streams, ``tests/test_harmonic.py``).
- Lead-in. In a 340 ns run at ss_cold (schematic with the extracted
  bank), five-frame windows that opened before 188.75 ns gave the
  output's harmonic anywhere from -30.6 to -35.2 dBc and stage 1's from
  -39.4 to -54.8 dBc, and left up to -32 dBc of the streams outside the
  tone and its harmonics.
- Hold node. Read 0.2 ns after the sampling clock's fall, the hold
  node's fundamental came out 5 % above its settled value at tt.

2. Cause
--------

Path differences put images of the tone at k × 50 MHz ± f and the path
offsets put lines at k × 50 MHz. For f0 the image at fs/2 - f0
(98.4375 MHz) lies 3.125 MHz from the harmonic and the 100 MHz offset line
4.7 MHz from it, so about 320 ns of record is needed to tell them apart.
For 112.5 MHz the image at f - 50 MHz falls exactly on the harmonic at
62.5 MHz.

Every cap starts at vdd/2 from the fixture, 0.19 V above V_M at ss_cold.
Until each has been written once with the tone, eight frames after the
start, stage 1 writes over that level instead of a sample written eight
frames earlier. Stage 1 is still settling when its write window closes at
ss_cold (design review R31), so what it writes depends on where the cap
started. No such step was seen at tt and ff_hot, where windows opening
from 61 ns on gave the output's harmonic within 0.4 dB of its figure at
192 ns.

The sampling switch's pedestal and the take-back of its dummy ring on the
hold node for most of a nanosecond after the clock falls.

3. Fix
------

The bench drives 110 MHz, 11 cycles in five frames, whose third harmonic
folds to 70 MHz, at least one 10 MHz line away from every image of the
tone and every offset line. No tone in the band has such a place in a
record of four frames. The figures are taken from 192 ns, three slots
after the first window that settled at ss_cold, and the run stops at
292.5 ns. The hold node is read 1 ns after its clock falls, where its
fundamental is within 0.5 % of its value late in the hold at tt and
ss_cold.

The figures still move a little with the window's start. Every stream
carries a drift that decays with a time constant of about 90 ns, as the
input coupling does, and five frames do not cover the eight caps of a
path. Over windows opening in 2.5 ns steps from 152 ns (tt, ff_hot) and
189 ns (ss_cold), the output's figure spread over 0.14, 0.02 and 0.29 dB
at tt, ss_cold and ff_hot, and the inner nodes' over up to 1.05 dB (stage
1 at tt).

4. Figures
----------

The bench gave the figures below (``signoff sim signoff/tiller_tap.toml
harmonic --corner CORNER``, schematic with the extracted bank). Each
third harmonic is in dBc of its own stream's fundamental.

============================== ========= ========= =========
Figure                         tt        ss_cold   ff_hot
============================== ========= ========= =========
hold node                      -53.27    -56.08    -53.78
stage-1 output, end of WW      -56.19    -44.52    -53.99
read node, late in E3          -52.71    -40.74    -52.28
summing node                   -43.77    -32.21    -46.17
output (hd3_dbc)               -41.31    -30.95    -44.57
output fundamental (mV peak)   167.83    230.82    108.24
gain (dB)                      +3.25     +6.03     -0.58
CPU time (s)                   862       948       845
============================== ========= ========= =========

The same deck driven at f0 and run to 512.5 ns at tt and ss_cold, fitted
over 128 slots from 192 ns with an offset and a gain of its own for each
path, gave the figures below against those of design review R31 (path 0's
nodes, 640 ns after a 100 ns lead-in).

============================== ================= =================
Figure at f0                   tt                ss_cold
============================== ================= =================
stage-1 output, end of WW      -56.57 / -55.6    -46.45 / -43.0
read node, late in E3          -52.65 / -53.5    -43.32 / -43.3
summing node                   -44.03 / -44.1    -33.05 / -34.5
output, once a slot            -41.46 / -41.5    -31.69 / -32.7
output, continuous             -40.46 / -40.3    -30.90 / -31.6
============================== ================= =================

At tt the 110 MHz figure of the output lies 0.15 dB above the f0 one, and
at ss_cold 0.74 dB above it, with stage 1 1.9 dB and the read node 2.6 dB
worse. At 110 MHz the samples of one path alias to 10 MHz instead of
1.5625 MHz, so successive samples of a path differ by up to 1.18 times
the amplitude instead of 0.20, and stage 1, still settling when its write
window closes at ss_cold, leaves more of each step behind. The 110 MHz
figure is therefore the harder of the two at ss_cold. The R31 run read
from 100 ns, across the first pass through the caps, whose windows in the
340 ns run at ss_cold gave the output 1.5 to 4.3 dB less harmonic than
steady state. That can account for the 0.7 to 1.0 dB by which its ss_cold
figures at the output lie below these.
