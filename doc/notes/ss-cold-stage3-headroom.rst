Stage 3 starved at ss_cold
==========================

1. Failure
----------

The first tap run at ss_cold (ss, 1.62 V, -40 C) gave a burst error of
-13.6 dB and a gain of -22.3 dB, against -29.7 dB and +2.7 dB at tt, and a
delay error of 63 ps. In the whole sign-off run of the present circuit it gave
-13.4 dB, a gain of -27.9 dB and a delay error of 140 ps.

2. Cause
--------

A diagnostic run at ss_cold, saving the bias and signal nodes, shows V_M at
0.63 V and the read nodes of the bank at about 0.46 to 0.51 V while a cap is
read. The stage-1 CS device is biased from V_M at its gate, so at ss_cold it
carries little current and its diode load sits high, which puts the stage-2
input well above the inverter's trip point and pulls the read nodes down. The
stage-3 pairs take those read nodes at their gates, and with an lvt VGS of
about 0.6 V the tail sink has no headroom left: the summing nodes sit at
1.60 V of 1.62 V, so each pair carries about 14 uA of its 100 uA.

3. Fix
------

Stage 3 no longer takes the read level at its gates. Each read node is
coupled to its pair through a series cap whose gate side is reset to a
stage-3 bias from a replica, and stage 1 is a split inverter whose output
rests at V_M. The note "Stage levels defined per stage" gives the circuit
and its figures. The tap bench then gave a burst error of -32.4 dB and a
delay error of 9.4 ps at ss_cold on the schematic.
