Stage levels defined per stage
==============================

1. Failure
----------

The first whole circuit took every signal level from V_M, which falls to
0.63 V at ss_cold. There the stage-1 output sat 0.30 V above V_M, the write
switch lost its overdrive and stage 3 lost its tail headroom. The tap gave
a burst error of -13.4 dB and a gain of -27.9 dB at ss_cold. The causes are
given in the notes "Stage 3 starved at ss_cold" and "Stage-1 output level
and write settling at ss_cold".

2. Cause
--------

Stage 1 rested at vdd less the V_GS of an NMOS diode, a level that meets
V_M only near tt. Its current was set by V_M at the gate of the CS device.
Stage 3 took the read nodes, at V_M, directly on the gates of an NMOS pair
over a current sink, which needs about 1.1 V at its gates at ss_cold.

3. Fix
------

Stage 1 is a split inverter, four times the stage-2 inverter, whose NMOS
and footer drive a diode load made of the PMOS and its header. With its
input at V_M it sits where the vref replica sits, so its output rests at
V_M at every corner, and its current is four times the replica's trip
current. Half-size dummy switches on the hold nodes keep the held level at
the tracked one (see "Stage-1 current lost to the hold pedestal at
ss_cold").

Each read node reaches stage 3 through a 0.6 pF series cap. While ww_x is
high the path's caps are off the read node, the shared load rests at its
own trip point, and the gate side is reset to vb3. The cap then stores the
load's offset, which no longer reaches stage 3. vb3 comes from a replica of
one pair half at a fifth of its current, fed with 20 uA from vbp, so each
half carries a defined current whatever the read level. The pair has a
250 ohm tail resistor rather than a sink, so vb3 stays low enough for the
lvt reset switches to pass it at ss_cold.

The front-end and back-end testbenches gave the figures below on the
schematic.

============================== ========= ========= =========
Figure                         ss_cold   tt        ff_hot
============================== ========= ========= =========
V_M (V)                        0.630     0.831     1.046
Stage-1 level less V_M (V)     +0.070    +0.027    +0.031
Stage-1 current, held (uA)     34        354       819
Write switch overdrive (mV)    162       251       276
Write residue (%)              0.061     0.009     0.014
vb3 (V)                        0.822     0.761     0.700
Stage-3 tail current (uA)      219       228       217
Slot error (%)                 0.29      0.78      0.91
============================== ========= ========= =========

The gains at f0 of each block, from the same runs, are given below.

============================== ========= ========= =========
Gain at f0 (dB)                ss_cold   tt        ff_hot
============================== ========= ========= =========
Input buffer                   +4.30     +4.38     +4.42
Stage 1                        +0.04     -2.18     -3.29
Stage 2                        -2.14     -1.38     -1.80
Stage 3 and driver             +2.67     +1.28     -0.50
(of which the coupling cap)    -0.65     -0.75     -0.87
============================== ========= ========= =========

The tap testbench then gave the figures below, and the hold testbench at
tt a supply power of 26.8 mW.

============================== ========= ========= =========
Tap figure                     ss_cold   tt        ff_hot
============================== ========= ========= =========
Burst error (dB)               -32.4     -35.1     -33.7
Delay error (ps)               9.4       3.9       3.1
Gain at f0 (dB)                +5.2      +1.6      -1.8
============================== ========= ========= =========

With the stage-3 reset switches 8 um wide, the reset at ss_cold, where
they have 0.1 V of overdrive, left 3 % of the previous read on the gate,
and the slot error was 3.6 %. Without the tail resistor vb3 fell by 70 mV
and the reset settled, but the pair's gain then followed each path's stored
common mode and the slots differed by 2 to 4 %. Both were run at the three
corners on the back-end testbench. The 16 um switches with the tail
resistor are kept.
