Stage-3 bias after the first resets
===================================

1. Failure
----------

The stage-3 gates have no DC path while ww_x is low. Started with every gate
side at 0 V, as after a supply ramp, the first resets share vb3 with about
13 pF of coupling caps, and the 20 uA replica that sets vb3 recharges it by
about 30 mV per frame. Until it does, stage 3 carries little current.

2. Cause and the fix tried
--------------------------

The replica was raised to a full pair half at 100 uA, with the pair's own
source resistor and twice its tail resistor. Started from 0 V at ss_cold on
the back-end testbench with the real clocks, vb3 then reached 0.75 V of its
0.80 V within 120 ns. The same change moved two rows out of their limits.

======================== ============== ==============
Back-end and start-up    20 uA replica  100 uA replica
======================== ============== ==============
slot_error, ff_hot (%)   0.76           1.75
startup, ss_cold (ns)    688            1033
======================== ============== ==============

The start-up bench settles last on the driver's coupled gates, which follow
the summing nodes while the stiffer vb3 turns stage 3 on earlier. The slot
error at ff_hot grew with a tail current 17 uA lower than the small
replica's.

3. Status
---------

The 20 uA replica is kept. The same recovery run, on a copy of the back-end
testbench at ss_cold with every gate side started at 0 V, gave the vb3
levels below. It was not run past 160 ns. At the 20 uA replica's rate of
about 30 mV a frame, vb3 would reach 0.8 V near 0.5 us, inside the 1 us
start-up, but this is an extrapolation.

============ ======= ======= ======= =======
Replica      40 ns   80 ns   120 ns  160 ns
============ ======= ======= ======= =======
20 uA        0.092   0.155   0.215   0.272
50 uA        0.200   0.351   0.491   0.614
100 uA       0.372   0.638   0.748   0.780
============ ======= ======= ======= =======

The 50 uA replica's slot error and start-up were not measured. A vb3 that
recovers within a frame without moving the two rows is not built yet.
