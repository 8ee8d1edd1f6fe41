Input-referred noise above target at ff_hot
===========================================

1. Failure
----------

The .noise run from 1 kHz to 200 MHz, referred to the sum nodes through the
gain at 100 MHz, gave 141 uV at tt and 163 uV at ff_hot against a target of
about 150 uV.

2. Cause
--------

The CMFB pull-downs (L = 0.5 um, 0.15 mA per side) added 42 uV each, about
half of it flicker noise, because their noise current enters the outputs
directly. The fixed PMOS pull-up carried 0.85 mA without degeneration and
added 51 uV per side. The NMOS gate coupling capacitors (2 pF) added a kT/C
term of 38 uV per side.

3. Fix
------

The pull-downs were lengthened to L = 1 um at 0.15 mA with a diode ratio of
three, the fixed pull-up got a 0.1 V source resistor, and the NMOS coupling
capacitors grew to 3 pF. The same run now gives 122 uV at tt, 110 uV at
ss_cold and 136 uV at ff_hot. Every poly resistor of the driver shows a
thermal noise contribution in the run.
