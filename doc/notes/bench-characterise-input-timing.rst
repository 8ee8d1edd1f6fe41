Characterisation input stepped before the sampling edge
=======================================================

1. Failure
----------

The first characterisation transient, at tt with mismatch off, gave a
stage-1 gain of 0.115 in every path, against 0.88 from the front-end
bench. While a path tracked, its stage-1 output followed the input at
about 0.88, and it fell to about an eighth of that as the sampling
switch opened.

2. Cause
--------

The input at the buffer output took a new level at the start of every
slot, one level for each path. The sampling edge of path x falls some
0.25 ns after its phase (sck through the clock buffers), so after slot x
has ended, and the switch closed on the next path's level while it was
still slewing there.

3. Fix
------

Each level is applied from 1 ns into its path's slot to 1 ns into the
next, so it has settled by the sampling edge and holds until after it.
The input figure of each sample is the mean of the buffer output from
0.6 ns to 0.1 ns ahead of the measured sampling edge.
