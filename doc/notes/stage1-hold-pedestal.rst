Stage-1 current lost to the hold pedestal at ss_cold
====================================================

1. Failure
----------

Stage 1 was redrawn as a split inverter, a stage-2 inverter at twice its
width whose PMOS and header form a diode load, so that its output rests at
V_M. The front-end testbench at ss_cold then gave a stage-1 level of
+0.148 V against V_M and a write residue of 4.1 % against 0.1 %. The table
below gives the three runs of the fix.

========================== ============ ============ ============
Stage 1 at ss_cold         Level (V)    Residue (%)  Held Id (uA)
========================== ============ ============ ============
2x, no dummy switches      +0.148       4.13         about 5
2x, dummy switches         +0.067       0.25         16.9
4x, dummy switches         +0.070       0.061        33.7
========================== ============ ============ ============

2. Cause
--------

When the sampling switch (lvt, W 30 um, L 0.5 um) opens, its channel charge
and the clock step through its overlap lower both hold nodes by about
80 mV. At ss_cold stage 1 works in weak inversion, so that common-mode step
cuts its current by more than a factor of ten while it holds. The stage can
then sink no more than that current into the 250 fF write cap, and a 0.2 V
step of the held signal is still slewing when the 12.5 ns window closes.

3. Fix
------

Each hold node carries a half-size dummy switch, turned on by a local
inverter just after the sampling clock falls, which takes the channel
charge and the clock step back. The split inverter is four times the
stage-2 inverter rather than twice, so its current at ss_cold covers the
write step. Its current is four times the vref replica's trip current at
every corner: 34, 354 and 819 uA per side at ss_cold, tt and ff_hot.
