Step control of the whole-circuit benches
=========================================

1. Cost
-------

A whole-circuit run spends most of its time in device evaluation: a 60 ns
tap run at tt took 1896 time points and four Newton iterations each, about
3 CPU-s a simulated nanosecond. The edges of the phases, enables and
selects set the step, and only a sixth of the steps reached the 100 ps
limit. Parsing the netlist costs about 50 s and the operating point about
55 s of every run, because the direct solve fails after its full count of
iterations and gmin stepping follows.

2. Runs
-------

Short runs of the tap bench at tt, 60 ns each, four sharing the cores,
gave the times below.

============================== ============ =========== ==============
Options                        Time points  Transient   Whole run
============================== ============ =========== ==============
xtrtol 7 (as before)           1896         140 s       223 s
xtrtol 7, noopiter             1896         145 s       198 s
xtrtol 14, trtol 14, noopiter  1479         127 s       175 s
gear                           2598         238 s       370 s
reltol 3e-3                    1987         195 s       312 s
============================== ============ =========== ==============

noopiter leaves the transient exactly as it was (the same iterations and
points) and saves the failed direct solve. The whole tap bench, 380 ns,
then ran as below against the last whole CI run at xtrtol 7, on the
schematic with the extracted bank.

========= ===================== ===================== ================
Corner    Burst error (dB)      Delay error (ps)      Run time
========= ===================== ===================== ================
tt        -34.64 / -34.82       3.53 / 3.39           1066 / 895 s
ss_cold   -31.8 / -31.84        9.2 / 8.12            825 s at 14
ff_hot    -33.5 / -33.44        3.2 / 3.42            757 s at 14
========= ===================== ===================== ================

Each pair is trtol 7 then trtol 14. The hold step at tt was -0.077 dB at 7
and -0.072 dB at 14, the band flatness 1.55 and 1.548 dB, and power
26.8 mW at both.

3. Choice
---------

The tap, hold and band benches run at xtrtol and trtol 14 with noopiter.
The other benches keep ngspice's defaults, because their runs are short
or their operating points hold latches that a different solve path could
leave in another state.

The hold fit window was cut from two frames to one and the band window from
40 to 32 slots, with both records shortened to match (220 to 200 ns and 135
to 115 ns). Fitted again on the same tt records, the hold step moved from
-0.0720 to -0.0700 dB and the band flatness from 1.548 to 1.555 dB.

4. Shorter records
------------------

The tap bench now sends its bursts at 20, 74 and 147 ns, read at codes 4,
8 and 1, so the three output windows follow one another with one frame
between them and the record ends at 284 ns instead of 380 ns. At tt
(schematic with the extracted bank, ``signoff sim signoff/tiller_tap.toml
tap --corner tt``) the burst error came out at -32.9 dB, the delay error at
7.2 ps and the gain at +4.45 dB, against -34.2 dB, 8.5 ps and +4.4 dB for the
earlier order in the whole run of 2bd1f47. The run took 915 s with six
other runs on the machine.

The front-end bench keeps the samplers of all eight paths, so the input
buffer and the clocks see their whole load, but only path 0 has its bank
and its drive. The other paths carry 50 fF on each stage-1 output and
50 fF and 80 fF on WW_x and WR_x, and the stage-1 level is taken on path 0.
Every figure moved by under 0.6 mV, 0.001 % and 0.01 ps at tt, ss_cold and
ff_hot, and a run takes about 90 s instead of 600 to 900 s.

The start-up bench steps by up to 2 ns instead of 1 ns. Its settling times
at tt, ss_cold and ff_hot came out the same to 0.02 ns, and the run takes
two thirds of the time. At 5 ns the tt figure fell from 692 to 540 ns, so
that step is too coarse.

Eight ngspice runs of the front-end bench side by side took 128 CPU-s each,
four took 115 CPU-s and one alone 103 CPU-s, so ``make signoff`` lets
signoff run at most six at once.

5. Tried and left out
---------------------

The mismatch bench at trtol 14 was a sixth shorter, and two samples at tt
moved by under 0.05 % in path gain, 0.03 mV in offset and 0.7 ps in skew.
Over ten seeds at ss_cold, however, the skew sigma rose from 4.8 to 9.2 ps
(the same seeds, most values larger), so the bench keeps ngspice's trtol.

Device bypass (``bypass=1``) cut the device load time of a tap run by a
quarter at tt. It moved the mismatch bench's path gains by up to 0.6 % and
the tap's delay error from 7.2 to 12.7 ps, and at ss_cold it made dynamic
gmin stepping fail in the hold bench, which then went on to true gmin
stepping for more than fifteen minutes. It is not used.

An operating point from a transient with the sources held (``optran 0 0 0
100n 10u 0``) came within 0.3 mV of the gmin-stepped one at tt in 38 s
instead of 57 s, but at ss_cold, together with bypass, it had not finished
after twenty minutes, and at ff_hot without bypass it took 83 s against
58 s for gmin stepping. It is not used either.

A 250 ns tap record was tried as well, with the windows, the delay search
and the latency fit reaching 5 ns past 20 ns x code instead of a frame. Its
change to code 8 came while the new read pointer found the first burst,
which then reappeared at the output 1 ns after the code-1 window and rang
into it through the band limit. On an ideal tap with a 2 ns latency it gave
-47.8 dB and 2.8 ps, against -56.7 dB and 0.8 ps for the 284 ns record, so
it was dropped.

A larger abstol (1 nA) and vntol (10 uV) cut the Newton iterations of a
60 ns tap run by 3 % and 5 %, and a 250 ps step limit cut its time points
by 6 %. Neither was taken up. A tap run without the sequencer took 4.2
iterations a time point against 4.3 with it, so the cosimulated logic is
not what sets the iteration count.

6. Edges of a frame
-------------------

A 40 ns run of the hold deck at tt (schematic with the extracted bank, two
other whole-circuit runs on the machine) took 672 time points after 10 ns,
22.4 a simulated ns, in 200 s: 58 s to read the netlist, about 50 s for the
operating point and 109 s of transient. Counted by their place in the 2.5 ns
slot, 10 points fall within 100 ps of each phase fall and 9.5 after each
phase rise, 7 follow the selects, which the sequencer changes 110 to 435 ps
after the rise, and the flat top of the slot takes one point per 100 ps,
the step limit.

============================================== ============ ==============
Change                                         Points a ns  Transient (s)
============================================== ============ ==============
as the benches run                             22.4         109
no select edges (sequencer not loaded)         21.2         110
selects with 50 ps edges on the phase rise     24.8         119
the same with a step limit of 200 ps           22.9         111
============================================== ============ ==============

The select edges cost about one point a ns. Moving them onto the phase edge
added points, because the faster edge sets smaller steps than the 300 ps
one it replaced, and a larger step limit traded fewer points for more
rejected ones. Neither was taken up. A frame holds no edge that no figure
needs: the phases sample and enable, and each select change is a pointer
step that the next read uses.
