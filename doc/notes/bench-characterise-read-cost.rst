Characterisation transient too slow to read with eight extracted banks
=====================================================================

1. Failure
----------

The first characterisation transient placed, in each of the eight paths,
the extracted bank and its whole bank_drive, with the samplers, clocks,
recombiner and driver. ngspice took about 370 s of CPU time only to read
that circuit (schematic elsewhere, extracted bank, tt, mismatch off),
before any analysis. A sample is allowed 90 CPU-s.

2. Cause
--------

The time ngspice takes to read a circuit grows about as the square of its
count of device instances. The extracted bank has 326 of them, because
every device is drawn in fingers. Measured on the same machine, reading
only the PDK and the banks:

=========================================== ==================
Circuit                                     Time to read (s)
=========================================== ==================
one extracted bank                          4.9
two extracted banks                         14.7
two extracted banks, fingers merged first   14.3
samplers, clocks, recombiner and driver     19.9
=========================================== ==================

Merging fingers alone does not help, because the count that matters is
that of instances of the PDK's device subcircuits, and a merged bank still
holds every cap.

3. Fix
------

The transient places in each path a read-path bank built from the
extracted one by `tillertap/characterise.py`: the cap in use whole, the
shared loads, every parasitic capacitance, and of each idle cap only the
footer and header on the read node, their inner nodes on vss and vdd as
the idle inverter holds them. Parallel fingers are merged. Only the
drive gates of the cap in use are placed, from bank_drive's own
subcircuits, with their selects tied high. This bank has 55 device
instances, and the whole transient circuit reads in 31 s.

The operating points of all 64 caps stay in eight circuits of one
extracted bank each, because each reads in about 4 s alone.

4. Status
---------

A sample still takes about 300 CPU-s, against 90 CPU-s: 303 s at tt,
310 s at ss_cold and 298 s at ff_hot with mismatch off (runs of a9daaf4
and b5b11b6 on this kind of machine, two simulations at once), and 337
and 338 s for two samples at tt with mismatch (run of db00efb). The
123 ns transient takes most of it, and the eight operating-point
circuits about a fifth. Merging the fingers of the whole bank would make
each operating-point circuit read in 2.5 s instead of 7 s, but it moved
the read gain of every cap by 0.36 % (0.973 to 0.969 at tt), because a
merged device falls in another width bin of the kit's models.
