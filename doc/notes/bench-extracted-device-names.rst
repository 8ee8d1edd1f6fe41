Block benches probing devices of the extracted bank
===================================================

1. Failure
----------

The first whole sign-off run with the bank's layout key in place ended in
SIGNOFF ERROR. Every front-end and back-end run stopped with "no such vector
as write_vov" and "no such device or model name m.xg.xnp0", so the rows
gate_margin, stage1_level, track_tau, write_residue, slot_error and out_cm
had no value at any corner. The same benches had passed on the schematic.

2. Cause
--------

Both benches read operating-point values of devices inside the bank (the
write switch of cap 0 and the NMOS of cap 0's inverter) by their schematic
names. The extracted bank keeps the schematic's net names but numbers its
devices anew, so those names no longer exist.

3. Fix
------

The front-end bench takes the write switch's gate drive from node voltages
(the enable less the cap node) and prints it as vgs_write_mv instead of an
overdrive. The back-end bench feeds its gain bank from a supply branch of
its own and takes the stage-2 inverter current as a quarter of it, since
cap 0's inverter and the load on each side all sit at the trip point. At tt
that gives 97.27 uA, against 97.26 uA from the device itself on the
schematic. Devices of the schematic blocks are still probed by name.
