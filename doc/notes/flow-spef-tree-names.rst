Sequencer flow: clock tree without parasitics in the final timing
=================================================================

1. Failure
----------

The final report of the sequencer's flow read its own SPEF with 123
warnings of nets and 48 of pins not found (STA-1650, STA-1648), all on the
clock tree. OpenSTA's ``report_parasitic_annotation`` on that database and
SPEF gave 32 drivers whose loads were only partly annotated: each phase
port and each tree buffer. The worst setup slack at the slow corner read
0.1967 ns, without the tree's wires.

2. Cause
--------

The clock tree builder names its buffers after the clock net, as in
``clkbuf_0_ph[0]`` and ``clkbuf_1_1__f_ph[7]``. The SPEF writer escapes the
brackets, and the reader then takes a name that ends in an index as a bus
bit and finds no such instance. Register names from synthesis, such as
``path[0].write_pointer[3]$_DFF_PN0_``, do not end in an index and are
found.

3. Fix
------

``flow/rename.tcl`` runs before the final report (``PRE_FINAL_REPORT_TCL``)
and drops the brackets from every instance name that ends in an index
(``clkbuf_0_ph[0]`` becomes ``clkbuf_0_ph_0``). The final report then reads
its SPEF with no warning and with no partly annotated driver. The four
drivers left unannotated are the tree's dummy loads (``clkload0`` to
``clkload3``), whose outputs drive nothing. On the same routed database the
worst setup slack at the slow corner became 0.1600 ns, and hold moved by
less than 2 ps. ``flow/corners.tcl`` writes the annotation counts into the
final report, and ``tillertap/flowreport.py`` fails when any driver is
partly annotated.
