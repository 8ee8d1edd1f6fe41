Stage-1 write at ss_cold with the enlarged stage-2 family
=========================================================

1. Failure
----------

Once the stage-2 family was enlarged and its footer and header moved to the
output side, the front-end testbench at ss_cold with the extracted bank
gave a write residue of 0.1004 % against the 0.1 % limit. The other rows
of that run were met (gate margin 0.230 V, stage-1 level +0.038 V, track
time constant 74 ps).

2. Cause
--------

An idle inverter of the new family keeps its NMOS and PMOS stack on, so
while its cap is written the channels under its 19 um2 of gate load the
write cap as well as the MIM. At ss_cold stage 1 works in weak inversion
and settles the last part of a write step on its own small current, so
the larger load slows that part.

3. Fix
------

Stage 1 follows the family at 4.5 times the inverter instead of four
times, which keeps its levels by construction and raises its current by
an eighth. The front-end testbench at ss_cold gave the figures below.

============ ================= ================= ==================
Stage 1      Write residue (%) Track tau (ps)    Held Id (uA)
============ ================= ================= ==================
4 times      0.1004            73.6              70.8
4.5 times    0.0822            77.0              79.2
5 times      0.0678            80.4              87.6
============ ================= ================= ==================

Five times was not taken. The hold testbench gave a power of 45.5 mW at
tt with stage 1 at 4.5 times, and five times would add about 2.8 mW by
its current, close to the 50 mW limit.
