Slow start-up of the bias and coupled nodes
===========================================

1. Failure
----------

In a transient with vdd and the 10 uA bias ramped from zero in 100 ns, the
coupled NMOS gates came within 10 mV of their final value only after 952 ns
at tt. The bias line vbn reached 0.84 V at 300 ns, and the NMOS gate bias
drifted for another 600 ns.

2. Cause
--------

Two effects added up. The NMOS tails and the CMFB tail were copies on vbn and
put about 4 pF of gate on a node charged by 10 uA, so vbn slewed for 300 ns.
The NMOS gate bias came from a 20 uA replica with a 17 kohm source resistor.
At power-up both gates charge through their own bias resistors from that
node, and its output resistance counts twice in the common-mode time constant
(about 275 ns against 108 ns for the differential signal).

3. Fix
------

The tails now hang on a local 100 uA NMOS reference (nref), so vbn carries
only small copies. The NMOS gate replica runs at 100 uA with a 3.9 kohm source
resistor and the PMOS gate replica at 60 uA. The PMOS coupling time constant
was shortened to 80 ns, since those gates start up to 1.3 V from their bias.
The worst settling time of every coupled and bias node is now 669 ns, at
ss_cold with the sum nodes at 1.0 V. The AC-coupling corner stays at or below
1.81 MHz at ff_hot.
