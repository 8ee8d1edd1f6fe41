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
