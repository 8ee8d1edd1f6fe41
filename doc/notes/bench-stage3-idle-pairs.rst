Idle stage-3 pairs go on conducting into the summing nodes
==========================================================

1. Failure
----------

The back-end testbench runs the recombiner and the driver from the clocks
block, with every read node at V_M + 10 mV and V_M - 10 mV and the outputs
loaded by 1 pF and 2 kohm per side. The clocked average of the summing-node
difference over each slot is compared with the static value, taken with path
0 enabled and the clocks stopped. The comparison is made at the summing nodes
because the driver is AC coupled and passes no DC difference. The target is
1 %, and every corner misses it, as the table below shows.

======= ========= ========= ==========
Corner  Static    Clocked   Slot error
======= ========= ========= ==========
tt      17.98 mV  19.42 mV  8.1 %
ss_cold 13.97 mV  15.93 mV  14.1 %
ff_hot  16.79 mV  17.94 mV  6.9 %
======= ========= ========= ==========

A 600 ns run at tt and ss_cold moved the slot error by less than 0.6 points,
so the driver's coupling has settled enough in the 100 ns run.

2. Cause
--------

When e3_x falls, the tail switch of path x opens and leaves the common source
of its pair floating. The pair goes on drawing current from the summing nodes
while it charges that node, and in weak inversion the current decays only as
about n U_T C / t. In a tt run with the pair currents saved, an idle pair
still carried 0.27 uA 12 ns after its turn-off. Away from the handovers the
clocked difference was 20.0 mV, 11 % above the static value, and the
handovers took back about 3 %. The incoming path must also pull its floating
tail node down by about 0.25 V before its pair takes the full current, which
accounts for part of that 3 %.

In this testbench every read node carries the input, so all seven idle pairs
add to the difference. In operation only the two idle paths whose read
windows are open carry a signal, namely the next two samples, so the effect
appears as a smaller pre-cursor between paths together with the
common-mode part.

3. Fix
------

Each pair's tail now stays on its sink at all times, and its drain currents
are steered between the summing nodes and vdd by switch pairs gated from
e3_x and e3b_x, as in a current-steering DAC. No source node floats, and the
dummy devices on vm are gone. A first run with e3b_x taken from e3_x through
one inverter gave a slot error of 4.3 % at tt, since each handover left the
drain currents nowhere to go for a gate delay. The stage-3 enable latch is
now of NANDs on the inverted phases, so the rising one of e3_x and e3b_x
always leads and the switches make before they break. The back-end bench
then gave the figures below.

======= ========== ============ ==========
Corner  Slot error Out CM       CM ripple
======= ========== ============ ==========
tt      0.43 %     0.850 V      2.9 mV
ss_cold 0.90 %     0.811 V      2.2 mV
ff_hot  0.38 %     0.876 V      3.0 mV
======= ========== ============ ==========
