Write residue from the shared stage-1 rail
==========================================

1. Failure
----------

Stage 1 was redrawn as an lvt common-source device on an lvt diode load
from a shared rail vh, with its current set from ibias and vh held by a
shunt regulator (``stage1_rail``) so that the outputs rest at V_M. In the
first cut both devices had W/L = 72, the shunt was 120/0.15 and vh carried
4 pF. The front-end testbench (schematic with the extracted bank) gave a
write residue above the 0.1 % of the project row at every corner. The
table below gives the residue of that cut and of the two that followed,
each from the front-end testbench. The first two rows are netlists that
were simulated on the way and not committed.

============================================== ======= ======= =======
Stage 1 and rail                                tt (%)  ss_cold ff_hot
============================================== ======= ======= =======
W/L 72, shunt 120/0.15, 4 pF on vh              0.200   0.452   0.125
W/L 72, shunt 120/0.15, 20 pF on vh             0.111   0.168
W/L 36, shunt 360/0.15, 10 pF, amplifier x2     0.041   0.075   0.041
============================================== ======= ======= =======

The last row is the netlist of commit d04ff24. With the input pair at
48/1.33, the loads at 72/2 and 3 pF on the amplifier's output (commit
4bf1a55) the same testbench gives 0.028, 0.043 and 0.028 %.

Before the testbench started the hold nodes near the held common mode
(0.6 V), it started them at mid-supply. The stage-1 devices then drew
about four times the rail's feed until each path had tracked once, vh
collapsed, and the residue read 1.5 to 1.7 % while the rail recovered
over four frames.

2. Cause
--------

In every slot one path starts to track, and its two stage-1 currents
change. Their sum follows the square of the held difference (in weak
inversion its hyperbolic cosine), so it steps by tens of uA from one
sample to the next. The rail takes the step through the shunt's 1/gm,
since the loop (29 to 74 MHz unity gain) is slower than the slot, and vh
moved by 2 to 5 mV at each slot edge. A stage-1 output follows vh
through its load's 1/gm, and with a signal held the two loads carry
different currents, so they follow at different speeds and part of each
step of vh appears as a differential step. The write window closes on a
slot edge, where the cap is still following such a step.

3. Fix
------

Both stage-1 devices are at W/L = 36 (now input 48/1.33, load 72/2), which
doubles the overdrive (0.16 V at tt). The summed current then moves less
with the held signal, and the two loads' 1/gm differ less. The shunt is
three times wider (360/0.15), vh carries 10 pF, and the error inverter is
half a stage-2 inverter rather than a quarter, for loop speed at ss_cold.
A stronger inversion still is not available: each 0.07 V more of VGS
raises vh and the held level by as much, and at fs, -40 C, 1.62 V the
feed has 0.26 V of headroom and the input buffer's gate 0.22 V of margin
left.
