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
