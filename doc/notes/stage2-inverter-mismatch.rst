Cap offset and gain of the stage-2 inverters
============================================

1. Failure
----------

The mismatch bench (ten fixed seeds a corner, schematic with the extracted
bank) gave a cap offset sigma of 2.70, 0.72 and 2.88 mV at the tap input at
tt, ss_cold and ff_hot against 2.0 mV, and a cap gain sigma of 2.44 % at
ss_cold against 1.5 % (0.56 and 0.23 % at tt and ff_hot).

2. Cause
--------

A cap's offset and gain are those of its own dynamic inverter against the
path's shared load. The inverter was an lvt NMOS of 4/0.5 (2 um2) and a
PMOS of 8/0.15 (1.2 um2), whose VT sigmas in the kit's mismatch models are
about 4.0 and 5.8 mV. At ss_cold the family works in weak inversion, where
each device's current, and with it the inverter's gm, follows its VT
exponentially.

The PMOS cannot simply be made longer. The kit's pfet_01v8 changes bin
above L = 0.15 um, and its VT rises steeply with L, as the operating points
below show. The family's trip point would then fall further at ss_cold,
where it already starves.

========= =============== ===============
L (um)    abs VT, tt (V)  abs VT, ss_cold
========= =============== ===============
0.15      0.59            0.87
0.18      0.80            0.98
0.30      0.95            1.09
========= =============== ===============

3. Fix
------

The whole family was enlarged together, so the levels stay as they were by
construction. The PMOS takes its area as a stack of two short devices,
which has about the strength of one 16/0.15 and four times its area. The
footer and header moved to the output side of the inverter (note "Bank
reads that remember the cap's earlier state"). The new sizes are given
below. Stage 1 follows at 4.5 times the inverter (note "Stage-1 write at
ss_cold with the enlarged stage-2 family").

============ ================ ================ =================
Device       Before           After            Area after (um2)
============ ================ ================ =================
NMOS, lvt    4/0.5            12/0.75          9.0
footer, lvt  8/0.5            16/0.5           8.0
PMOS         8/0.15           2 x 32/0.15      9.6
header       16/0.15          32/0.15          4.8
============ ================ ================ =================

A single inverter, simulated at 48 draws a corner with the final
topology, gave a trip-point sigma of 1.06, 1.12 and 1.01 mV at tt,
ss_cold and ff_hot, against 2.66, 2.72 and 2.52 mV before.

The mismatch bench, ten fixed seeds a corner on the schematic with the
extracted bank, then gave the figures below. The pooled figures take the
printed offset and gain of all 64 caps of every seed, each a deviation from
its own path's mean and scaled to one cap. They estimate the same sigma
from 640 draws rather than ten. The bench took 55, 61 and 58 CPU-seconds a
sample.

======= ============ ============ ============ ============
Corner  Cap offset   Pooled       Cap gain     Pooled
        (mV)         (mV)         (%)          (%)
======= ============ ============ ============ ============
tt      1.30         1.15         0.25         0.30
ss_cold 0.30         0.29         1.18         1.11
ff_hot  1.45         1.32         0.11         0.14
======= ============ ============ ============ ============

Before the change, two seeds a corner gave pooled cap offsets of 3.17,
0.86 and 3.41 mV and pooled cap gains of 0.52, 1.89 and 0.21 %. The
offsets at ss_cold are low for a reason of the bench, given in the note
"Stage-1 offset above its share of the path offset".

The mismatch runs above had stage 1 at four times the inverter. Stage 1
does not enter the cap figures except through its gain, which the step to
4.5 times leaves alone.

The larger inverter draws more current: the trip current at tt rose from
97 to 196 uA (back-end testbench).
