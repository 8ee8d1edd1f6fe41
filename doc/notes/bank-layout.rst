Drawn stage-2 bank
==================

1. Floorplan
------------

The bank of one path is drawn with plain klayout.db shapes on the kit's
layers, and `make layout` writes it to build/gds/bank.gds. It is one flat
cell of 131.3 um by 27.2 um (3571 um2) in two rows of eleven 12 um columns.
The positive side is the upper row and the negative side the lower one, a
mirror image about the array's axis, so cap y of both sides sits in the same
column and a gradient along the rows moves both alike. Each row holds a
dummy, caps 0 to 7, the read-node cap with its self-biased load, and a
second dummy.

Every write switch and its cap's inverter (NMOS, footer, PMOS and header)
sit under that cap's own MIM, and each load sits under its read-node MIM.
The 16 um header does not fit under the 11 um MIM in one finger, so it is
drawn as two 8 um fingers on a shared drain, which LVS merges. The bottom
plates of a row are one met3 sheet on vss. Each top plate is taken through
met4 to a met3 island in the channel between the rows, 1.3 um clear of the
plates, and down to met2. The dummies have both plates on the sheet.

The layers carry the nets below.

====== =============================================================
Layer  Nets
====== =============================================================
met1   row buses (vss, read node, vdd, write input), gate wires
met2   enables pi, po and pob through both rows, plate drops, supply
       straps between the rows in the dummy columns
met3   bottom-plate sheets on vss, plate islands
met4   top-plate connections
====== =============================================================

Every column has a substrate tap and a well tap, so the cell passes Magic's
full rules on its own. The ports are labelled on met1 (row buses) and met2
(column enables, loadp, loadn) in the top cell.

2. Sign-off
-----------

The results of `signoff run` on the bank's own configuration are given
below. The run took 37 s and 1.6 CPU-minutes.

=================================== ===================================
Check                               Result
=================================== ===================================
DRC, KLayout deck on one thread     0 errors
DRC, Magic full rules               0 errors
LVS                                 106 devices and 32 ports match
Wiring capacitance, Magic           504.7 fF
Fault, write switch off its plate   caught by LVS
=================================== ===================================

The read-error row writes eight levels of -100 to +100 mV differential about
V_M into caps 0 to 7 and reads each back eight frames later through the
load, with the read nodes loaded by a stage-3 input. The error is outn less
outp against the written differential, after a common gain fitted through
the origin, so offsets stay in it. Its limit of 0.5 mV is a quarter of the
2.0 mV cap offset allocation of the offset-tone budget. The figures per
corner are listed below.

======= ========== =============== ===========
Corner  Netlist    Read error (mV) Fitted gain
======= ========== =============== ===========
tt      schematic  0.022           -0.872
tt      extracted  0.064           -0.866
ss_cold schematic  0.024           -0.898
ss_cold extracted  0.058           -0.893
ff_hot  schematic  0.018           -0.822
ff_hot  extracted  0.074           -0.817
======= ========== =============== ===========

3. Read gain
------------

The bank's read gain is 0.82 to 0.90 in magnitude (-1.7 to -0.9 dB) in
the schematic as well as after extraction, against the 0 dB of the plan's
gain table. The wiring costs only 0.06 dB at tt. The loss is the inverter's
finite output resistance against the load's 1/gm, and it belongs with the
gain chain, not with the layout.

4. Tap with the extracted bank
------------------------------

The tap bench was run at tt twice on the same netlists, once with every
block as schematic and once with the eight banks as the Magic extraction
(capacitance only). The schematic run no longer carries the bank's 30 fF
wire-load estimates, which the drawn layout replaces. The results are given
below.

=================== ========= =========
Figure              Schematic Extracted
=================== ========= =========
Burst error (dB)    -34.97    -34.74
Delay error (ps)    4.16      3.74
Latency (ns)        1.886     1.886
Gain at f0 (dB)     +1.92     +1.79
CPU time (min)      17.1      19.7
=================== ========= =========
