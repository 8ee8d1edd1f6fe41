Mismatch bench drawing the same devices twice
=============================================

1. Failure
----------

The first mismatch bench ran one ngspice process for each of the eight banks
of a sample. Every bank then came out with exactly the same cap offsets, so
the spread over the eight caps of one bank looked real while the spread
between paths was zero.

2. Cause
--------

Each process read the header with its seed option and drew the mismatch of
its devices in instance order from that seed. Eight processes with the same
seed and the same bank drew the same numbers. Within one process ngspice
seeds its generator again each time it reads a seed option, so simply
putting the circuits in one process does not help either.

3. Fix
------

All circuits of a sample now run in one ngspice process. The first reads the
header as written, and every later one reads a copy of it without the seed
option, so the draws go on from the same stream. No seed of the bench's own
is set. The bench fails when two banks come out identical while mismatch is
on, and each circuit is followed by `destroy all`, because stale plots slowed
the later analyses by about a third.

Note that the transient starts with every write window open, which upsets
the stage-3 bias for about a frame while paths 1 to 4 make their first
reads. With mismatch off at tt the path gains then range from -0.6 to
+1.3 %. The pattern is the same in every sample, so it does not enter the
sigmas, but each path's printed gain carries it.
