Bank reads that remember the cap's earlier state
================================================

1. Failure
----------

With the enlarged stage-2 family first drawn with its footer and header at
the rails (footer between NMOS and vss, header between PMOS stack and vdd),
the tap bench at tt with the extracted bank gave a burst error of
-29.8 dB, against -34.7 dB before the resizing. Fitted one burst at a time,
codes 8 and 4 gave -34.0 and -33.7 dB, but code 1 gave -26.4 dB. After the
code-1 burst the output still carried 2 to 5 mV for about 20 ns, where the
input had been quiet for a frame.

The bank testbench with its read timing moved from code 8 to code 1 (each
cap read one frame after its write, schematic at tt) showed the same. The
table below gives the worst read error.

================================ =========== =========== ======
Bank                             Code 8 (mV) Code 1 (mV) Gain
================================ =========== =========== ======
Earlier sizes, switches at rails 0.028       0.122       -0.873
New sizes, switches at rails     0.052       1.315       -0.795
New sizes, single 16/0.15 PMOS   0.018       0.181       -0.798
New sizes, header at output      0.059       0.072       -1.081
New sizes, both at output        0.003       0.003       -1.062
================================ =========== =========== ======

Moving the write levels out of the read window changed none of the figures,
and leaving out the read of the cap before changed the even caps by less
than 0.03 mV, so neither coupling from the write node nor from the read
node is the cause.

2. Cause
--------

An idle inverter with its switches at the rails has floating inner nodes:
the NMOS source, the PMOS stack's middle node and the header's drain. Their
levels drift through the hold with the cap's own level and with what the
last read left there, and when the read starts they are pulled to the
rails and their channel charge is shared with the cap. The read then
depends on how long the cap held, which differs between codes. The PMOS
stack's middle node, with two 32 um devices on it, carries most of it.

3. Fix
------

The footer and header sit between the inverter and the read node. An idle
inverter then has its NMOS and PMOS stack on, with its inner nodes held at
vss and vdd whatever the cap held before, so every read starts from the
same state. The load, the vref replica and stage 1 are drawn the same way,
so the levels stay by construction. The bank's read gain rose to about 1
as well (note "Drawn stage-2 bank").
