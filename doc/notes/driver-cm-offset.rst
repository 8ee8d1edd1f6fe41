Output common-mode offset from short PMOS mirrors
=================================================

1. Failure
----------

With the CMFB loop controlling PMOS pull-ups of L = 0.15 um, the output
common mode was 0.903 V at tt, 0.853 V at ss_cold and 0.956 V at ff_hot, with
the reference at 0.888 to 0.898 V. The same pull-ups had 1.1 mS of output
conductance per side and pulled the gain at 100 MHz down to -0.43 dB at tt.

2. Cause
--------

The pull-up mirror compares a diode at its own VSG with outputs near 0.9 V.
At ff_hot the diode sat at 0.54 V and the pull-ups at 1.02 V, and at
L = 0.15 um the pull-ups carried 0.93 mA for 73 uA in the diode, twice their
6:1 ratio. The loop could take that out only by unbalancing its amplifier,
which also lowered its gain.

3. Fix
------

The bulk of the pull-up is now a fixed copy of the PMOS reference at
L = 0.25 um, and the reference and every copy have a source resistor with a
0.1 V drop. The copied current then stays within about 5 % over the corners,
and small NMOS pull-downs of L = 1 um take up the rest. With the second
amplifier drain at vdd the common mode still sat 14 mV under the reference at
tt with the amplifier near balance, from DIBL across a 1 V drain difference,
so an NMOS load now holds that drain near the first. The output common mode is
now 0.896 V at tt, 0.885 V at ss_cold and 0.897 V at ff_hot.
