Characterisation figures that follow the order of the levels
============================================================

1. Failure
----------

With mismatch off, every path of the tap is the same circuit, but the
characterisation bench (`python3 -m tillertap.characterise`, schematic
with the extracted bank) gives the spreads below across the eight paths.
The runs are of a9daaf4 at tt and ss_cold and of b5b11b6 at ff_hot,
which differ only in how the netlist is written. Paths whose levels come
in the same order (x and x + 4) agree closely, so the spread follows the
order of the levels and not the circuit.

The table gives the spreads (largest less smallest) over the paths.

=========================== ======= ========= ========
Spread, mismatch off        tt      ss_cold   ff_hot
=========================== ======= ========= ========
path gain (%)               0.59    3.73      0.78
path offset, at input (mV)  0.010   9.80      0.040
stage-1 k3 (1/V^2)          0.004   15.4      0.023
stage-2 transient gain (%)  0.78    11.7      0.86
=========================== ======= ========= ========

2. Cause
--------

Each path samples four levels, one a frame, rotated by one place from
path to path. A path therefore steps by as much as two full scales from
one frame to the next, where an f0 tone moves a path's sample by less
than a fifth of full scale from frame to frame. Three stages remember
the step:

- At ss_cold stage 1 has not settled by the close of the write window
  (as the whole-tap tone run of review R31 also found), so the paths
  whose order holds the step from +1 to -1 full scale (0, 3, 4 and 7)
  show cubic terms of 11 to 15 per V^2 and offsets of up to 8 mV, and
  the others about -0.5 per V^2.
- The cap in use is written and read in every frame, so each read
  follows a write of the same cap one frame earlier. The stage-2
  transient gains of the four orders differ by up to 0.4 % at tt.
- The summing node settles into each slot from the slot before. A
  share of the level before (0.077 of it at tt and at ss_cold and 0.071
  at ff_hot, a time constant near 0.19 ns) is fitted and taken out of stage 3, but large
  steps settle more slowly than that share gives.

3. Status
---------

Not fixed. The levels of one path must change from frame to frame by
about as little as an f0 tone changes them, and the cap in use must
change from frame to frame as the sequencer changes it. Both need more
frames in the transient, which the run time does not allow yet (note
"Characterisation transient too slow to read with eight extracted
banks").
