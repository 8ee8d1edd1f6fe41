Stage-2 operating points not carried to the read by one correction
==================================================================

1. Failure
----------

The caps are characterised by operating points with the cap node driven
through its write switch, and moved to the read by the ratio and shift
between one transient cap (written, held a frame and read floating
through its inverter into the real load) and the same cap's operating
point. Taken from path 0's transient cap alone and held against the
transient caps of the other seven paths, with mismatch off, the moved
operating points miss by the figures below, against 0.1 % and 0.05 mV.
Runs of the characterisation bench on the schematic with the extracted
bank, of a9daaf4 at tt and ss_cold and of b5b11b6 at ff_hot.

The table gives the worst miss over paths 1 to 7.

================================ ======= ========= ========
Worst miss                       tt      ss_cold   ff_hot
================================ ======= ========= ========
gain (%)                         0.78    11.1      0.86
offset at the stage-2 input (mV) 0.19    10.5      0.17
================================ ======= ========= ========

The ratio itself is 1.084 at tt (operating point 0.973, floating read
1.054 on average), 0.972 at ss_cold and 1.086 at ff_hot, so the driven
operating points misstate the read gain as review R25 found.

2. Cause
--------

The misses follow the order of the levels in the transient (note
"Characterisation figures that follow the order of the levels"), not
the position of the cap in the bank: paths with the same order agree.

3. Status
---------

Not fixed. The parameter set carries each cap's operating point moved
by the mean over the eight paths of the transient against the operating
point. Because the transient's banks draw mismatch of their own, only a
move common to every cap can be taken from them, which leaves every
deviation between caps and paths as the operating points give it.
