Stage-3 handover with the tail steered to the supply
====================================================

1. Failure
----------

In the first whole-chain run at tt (a 100 ns transient with a 101.5625 MHz
tone at code 1, selects from pulse sources), each slot of the summing-node
output rose to its level over about 1 ns instead of stepping, and a dip
appeared at every handover.

2. Cause
--------

While e3_x was low, the 200 uA tail of path x was steered into a device with
its drain on vdd and its gate on e3b_x, so the sink's drain sat near 1.1 V. At
the handover that node had to fall to the pair's tail level of about 0.3 V,
and the charge came out of the pair's sources, so each new path started
with its current missing.

3. Fix
------

The steered current now goes into a dummy lvt device with its gate on vm, so
the sink's drain stays at the pair's working level in both states. The tap
bench was run only after this change (burst error -29.7 dB at tt), so the
size of the improvement on its own was not measured.
