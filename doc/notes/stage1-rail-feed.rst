Stage-1 rail out of regulation in its first sizing
==================================================

1. Failure
----------

In the first front-end run of the stage-1 rail, with a feed of 672/0.5
mirrored from a 40 uA copy of vbn and a shunt of 40/0.5, vh sat at 1.73 V
at tt, 74 mV below vdd. The shunt's gate was at vss and the shunt still
carried 1.46 mA, the whole feed. With the shunt at 120/0.15, an operating
point of the input buffer, the rail and eight tracking samplers (schematic)
held the stage-1 outputs within 8 mV of V_M at tt and ss_cold, but at
ff_hot the shunt carried 5 uA and the outputs sat 35 mV low. The feed gave
3.05 mA there against the loads' 3.03 mA.

2. Cause
--------

A shunt regulator holds vh only while the feed exceeds what the loads
draw and the shunt can sink the rest with its gate above vss. The first
shunt needed about 1.4 V of VSG for 0.9 mA. The stage-1 current is set
by ibias through the device ratio, but its input devices see V_M (0.62
to 1.05 V) across them against the replica diode's VGS, so their current
rises by about a quarter from ss_cold to ff_hot (148 to 190 uA at W/L
72), while a feed mirrored from vbn stays where it is.

3. Fix
------

The feed mirrors a quarter-size copy of the stage-1 input device on vcm,
so it follows the loads' current over the corners, at about 1.3 times
their draw (3.6, 3.1 and 3.8 mA at tt, ss_cold and ff_hot), and the shunt
is 360/0.15. The same operating point then holds the outputs at -2, +2
and -16 mV from V_M, with 0.84 to 0.88 mA in the shunt.
