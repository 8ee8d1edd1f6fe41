Drawn stage-2 bank
==================

1. Floorplan
------------

The bank of one path is drawn with plain klayout.db shapes on the kit's
layers, and `make layout` writes it to build/gds/bank.gds. It is one flat
cell of 202.8 um by 27.2 um (5516 um2) in two rows of eleven 18.5 um
columns. The positive side is the upper row and the negative side the lower
one, a mirror image about the array's axis, so cap y of both sides sits in
the same column and a gradient along the rows moves both alike. Each row
holds a dummy, caps 0 to 7, the read-node cap with its self-biased load, and
a second dummy.

Each column holds, from left to right, a substrate tap, the write switch,
the inverter's NMOS (two 6 um fingers, sources on vss), its footer (two
8 um fingers on one drain, which is the read node), and one PMOS diffusion
of twelve 8 um fingers, then a well tap. The PMOS diffusion carries the
header and the stack's two devices. Its strips run out, mid, upper, vdd,
upper, mid, out and back again, so each of the three devices gets four
fingers, and the mid and upper strips are joined by two short met1 lines.
The stack's gates are joined above the diffusion and the header's below
it. The 11 um MIM is centred in its column and covers the NMOS devices and
most of the PMOS diffusion. The bottom plates of a row are one met3 sheet
on vss. Each top plate is taken through met4 to a met3 island in the
channel between the rows, 1.3 um clear of the plates, and down to met2.
The dummies have both plates on the sheet.

The layers carry the nets below.

====== =============================================================
Layer  Nets
====== =============================================================
met1   row buses (vss, read node, vdd, write input), gate wires, the
       line between NMOS and footer, the PMOS mid and upper lines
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
below. The run took 1 min 58 s and 5.5 CPU-minutes.

=================================== ===================================
Check                               Result
=================================== ===================================
DRC, KLayout deck on one thread     0 errors
DRC, Magic full rules               0 errors
LVS                                 124 devices and 32 ports match
Wiring capacitance, Magic           884.7 fF
Fault, write switch off its plate   caught by LVS
=================================== ===================================

The read-error row writes eight levels of -100 to +100 mV differential about
V_M into caps 0 to 7 and reads each back eight frames later through the
load, with the read nodes loaded by a stage-3 input. The error is outn less
outp against the written differential, after a common gain fitted through
the origin, so offsets stay in it. Its limit of 0.5 mV is a quarter of the
2.0 mV cap offset allocation of the offset-tone budget. The figures of the
extracted bank per corner are listed below. The same deck on the schematic
gave 0.003 mV and a gain of -1.062 at tt.

======= =============== ===========
Corner  Read error (mV) Fitted gain
======= =============== ===========
tt      0.074           -1.059
ss_cold 0.272           -1.020
ff_hot  0.078           -0.987
======= =============== ===========

3. Read gain
------------

The bank's read gain is 0.99 to 1.06 in magnitude (-0.1 to +0.5 dB) after
extraction, close to the 0 dB of the plan's gain table. Before the
inverters were enlarged it was 0.82 to 0.90. Two things raised it. The
longer NMOS and the PMOS stack raise the inverter's output resistance
against the load's 1/gm: the mismatch bench's operating points at tt give
0.93 on the schematic, against 0.86 before. And with the footer and header
on the output side, an idle inverter keeps its channels on at a rail, so
the gate charge moved at the start of a read now adds to the read step
rather than taking from it.

4. Tap with the extracted bank
------------------------------

The tap bench was run at tt with the eight banks as the Magic extraction
(capacitance only) and every other block as schematic. The table below
compares the run before the inverters were enlarged with the run of the
present circuit (stage 1 at 4.5 times the inverter). The tap bench was not
run at ss_cold or ff_hot.

=================== ========== ==========
Figure              Before     Present
=================== ========== ==========
Burst error (dB)    -34.74     -34.27
Delay error (ps)    3.74       8.25
Latency (ns)        1.886      1.936
Gain at f0 (dB)     +1.79      +4.01
=================== ========== ==========

Fitted one burst at a time, codes 8, 4 and 1 gave -33.8, -34.3 and
-34.7 dB. The gain rose by 2.2 dB, most of it in the bank's read gain
(-1.25 dB before, +0.50 dB now, extracted at tt). The present run took
26.5 minutes on a shared machine.
