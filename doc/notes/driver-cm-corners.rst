Output common mode at the crossed corners
=========================================

1. Failure
----------

The back-end bench on the schematic held the output common mode within 0.8
to 1.0 V at tt, ss_cold and ff_hot, but not at four of the eight crossed
corners. It was 0.769 V at fs and sf, -40 C, 1.62 V, 0.662 V at ss, -40 C,
1.62 V with resistors and capacitors low, and 1.034 V at ff, 105 C, 1.98 V
with resistors and capacitors high.

2. Cause
--------

The CMFB reference was a res_high_po divider that took 0.135 of vdd and
added 10 uA, copied from ibias, in the 67 kohm of the divider. The current
does not follow the resistor, so that term moved with the sheet resistance
(-15 to +14 % over the corners) and with its temperature coefficient, about
0.1 V either way. At the locked corners the resistor extreme comes with the
process and supply that offset it. The crossings break that pairing.

3. Fix
------

The reference is now the VGS of an nfet_01v8 diode (W = 2.4 um, L = 4 um)
on the same 10 uA, and no resistor or supply term sets it. At about 17 uA
per square the diode sits just above its zero-temperature-coefficient
current, and at L = 4 um its spread over process is smaller than at L = 1
or 2 um. The CMFB loop, its amplifier and its pull-downs are unchanged.

The table gives the output common mode from the back-end bench on the
schematic before and after the change.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Corner
     - Divider (V)
     - Diode (V)
   * - tt
     - 0.848
     - 0.896
   * - ss_cold
     - 0.810
     - 0.892
   * - ff_hot
     - 0.874
     - 0.906
   * - fs, -40 C, 1.62 V
     - 0.769
     - 0.903
   * - sf, -40 C, 1.62 V
     - 0.769
     - 0.845
   * - fs, 105 C, 1.98 V
     - 0.923
     - 0.944
   * - sf, 105 C, 1.98 V
     - 0.929
     - 0.891
   * - ff, 105 C, 1.62 V
     - 0.882
     - 0.883
   * - ss, -40 C, 1.98 V
     - 0.821
     - 0.909
   * - ss, -40 C, 1.62 V, res and cap low
     - 0.662
     - 0.890
   * - ff, 105 C, 1.98 V, res and cap high
     - 1.034
     - 0.903

The lowest level is at sf, -40 C, 1.62 V, where the diode VGS is lowest.
The slot error of the same runs did not move by more than 0.02 points at any
corner.
