Slot error at ff_hot after the V_M shift
========================================

1. Failure
----------

The back-end testbench gave a slot error of 1.013 % at ff_hot against the
1 % limit, after the stage-2 family was enlarged. The same bench had given
0.75 % before. At tt and ss_cold it gave 0.620 and 0.308 %, and the output
common mode stayed within its band (0.848, 0.810 and 0.874 V).

2. Cause
--------

The bench drives the read nodes from sources about vm through 800 ohm and
250 fF, so the bank itself is not in it. The only input that changed is
V_M, which the enlarged family puts about 40 mV lower at every corner
(1.006 V at ff_hot, against 1.046 V). The read-node level therefore moved
against the stage-3 bias vb3, which did not. How the stage-3 handover
depends on that level has not been examined.

Note that the 800 ohm stands for the earlier bank's read node. The new
inverter and load have about twice the gm, so the bench now drives the
read nodes from a higher impedance than the bank does.

3. State
--------

Closed by the stage-3 auto-zero: with both changes in place the back-end
testbench gives 0.51, 0.78 and 0.31 % at tt, ss_cold and ff_hot in the
whole run of commit 2bd1f47. The read-node source of the bench still stands
for the earlier bank, as the list of open items says.
