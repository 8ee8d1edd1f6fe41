CMFB amplifier in triode at ss_cold
===================================

1. Failure
----------

The first common-mode loop used an lvt NMOS pair loaded by PMOS diodes, with
the diode on the reference side mirrored into PMOS pull-ups at the outputs.
The operating point at ss_cold (1.62 V, -40 C) put the control node at
0.32 V and the pair sources at 0.24 V. The reference-side pair device had
0.08 V from drain to source and was in triode, and the vbn-copy tail below
it was below the 0.3 V it needs to hold its current.

2. Cause
--------

The diode carried the pull-up current at a density that needed 1.29 V of VSG
at ss_cold. Above a pair input at 0.9 V, with its VGS of 0.63 V and the tail
below it, that leaves no drain-source voltage in a 1.62 V supply. A wider,
lower-density diode would have put several tenths of a picofarad on the
control node and lowered the second pole of the loop.

3. Fix
------

The pair now pulls its current out of an NMOS diode that is fed by a PMOS
current source (a folded stage), and the diode drives small NMOS pull-downs at
the outputs. The PMOS source needs only its saturation voltage, so the pair
drain sits near 0.9 V at every corner. At ss_cold the pair has 0.63 V from
drain to source, the output common mode is 0.885 V and the phase margin of
the loop is 99 degrees.
