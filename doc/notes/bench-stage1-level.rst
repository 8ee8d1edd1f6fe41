Stage-1 output level and write settling at ss_cold
==================================================

1. Failure
----------

The front-end testbench drives the input buffer, the eight samplers, their
banks and bank drives and the clocks block with 200 mVpp differential at
120 MHz. At ss_cold the held stage-1 output sits 0.29 V above V_M, outside the
+-0.15 V band about the trip point of the dynamic inverters, and cap 0 of path
0 closes its write window 52 % short of its step against a 0.1 % target. The
figures of the three corners are given below.

======= ======= ========== ========== ========== ========== ==========
Corner  V_M     Stage-1 CM Offset     Stage-1 Id Write Vov  Residue
======= ======= ========== ========== ========== ========== ==========
tt      0.831 V 0.954 V    +0.123 V   254 uA     +135 mV    0.026 %
ss_cold 0.630 V 0.925 V    +0.295 V   28 uA      -22 mV     51.8 %
ff_hot  1.046 V 0.959 V    -0.087 V   552 uA     +394 mV    0.007 %
======= ======= ========== ========== ========== ========== ==========

The stage-1 current is taken with the sampling switch held on and no
signal. The write-switch overdrive is taken in the middle of a write window.

2. Cause
--------

The stage-1 input rests at V_M, but its output rests at vdd less the V_GS of
the NMOS diode load. The two agree only where vdd is about twice V_M plus the
load's body effect, which holds near tt. At ss_cold V_M falls to 0.63 V while
vdd is 1.62 V, so the output stays near 0.93 V.

The write switch (lvt, L = 0.5 um, gate at vdd) then passes a level of
0.93 V. With the body effect of that source level its threshold exceeds its
gate drive, so it works in weak inversion and the cap covers only about half
of its step in the 12.5 ns window. The sampling switch passes V_M instead and
keeps 0.30 V of overdrive at ss_cold. The same low V_M leaves the stage-1
device at 28 uA with 68 mV of overdrive, the case of item R2 of the design
review.

3. Suggested fix
----------------

The stage-1 output level must follow V_M rather than vdd. One way is to
return the eight diode loads to a rail that a replica loop holds at V_M plus
the load's V_GS. From the figures above that rail is about 1.33 V at ss_cold
and 1.68 V at tt. At ff_hot it would have to exceed vdd, but the output
already meets the band there, so the loop may saturate at vdd. The write
switch would then pass a level near V_M, as the sampling switch does. A
stage-1 current defined from ibias would also lift the 28 uA at ss_cold.
Neither change has been simulated.

4. Outcome
----------

The replica loop was not built. Stage 1 became a split inverter, four times
the stage-2 inverter, whose PMOS and header form its load, so its output
rests at V_M by construction. The front-end testbench then gave a stage-1
level of +0.070, +0.027 and +0.031 V and a write residue of 0.061, 0.009
and 0.014 % at ss_cold, tt and ff_hot (note "Stage levels defined per
stage").
