Sequencer flow: detailed routing without cell padding
=====================================================

1. Failure
----------

The first run of the sequencer's flow (``make flow``) placed the block at
35 % core utilisation and a placement density of 0.55, with the stock
settings for cell padding (none). The detailed router began with 977
violations, mostly met1 shorts spread over the whole core, and had 690 and
528 left after its first and second repair iterations. Each iteration took
about three minutes on two threads, so the run was stopped after 10 minutes
in detailed routing.

2. Cause
--------

The block is small (836 cells after synthesis, 128 of them flip-flops) but
its muxes and 133 port buffers are dense in pins, and every select leaves
the block through its own port. Global routing put 43 % of met1 and 40 % of
met2 to use and left met3 and met4 almost empty, so the detailed router had
little room for pin access on met1. A run at 25 % utilisation and a density
of 0.45, still without padding, began with 690 violations, so the area alone
did not help.

3. Fix
------

``flow/config.mk`` sets four sites of padding on each side of a cell in
global placement and two in detailed placement
(``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT``, ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``),
with 25 % utilisation and a density of 0.50. The detailed router then went
from 575 to 298, 347, 17 and 0 violations in five iterations. In the five runs
with these settings, the last of them on 62aba94, the whole flow took 555
to 743 CPU-s on two threads and 6.4 to 10 minutes of wall time,
as the machine's load varied, and detailed routing took about two thirds
of it. The four runs whose databases were compared gave the same database
at every stage.
