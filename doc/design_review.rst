tiller-tap design review
========================

The plan was reviewed before any transistor was drawn, by reading and hand
calculation, and a second reading of the plan and the specification added one
more case (R0 to R11). The first whole circuit was then read as netlists and
as the figures of one whole sign-off run (R12 to R15). The change that
followed, stage levels defined per stage and the AC-coupled stage 3, was
reviewed from the specification, the plan and the changed netlists alone, by
hand calculation and by small simulations of the changed blocks at ss_cold,
ff_hot and their operating points at the crossed corners (R16 to R21). The
stage-3 auto-zero that answered R16 and R17 was reviewed in the same way, from
the specification, the plan and the changed recombiner and clock netlists,
with small simulations on stand-in loads at tt, ss_cold, ff_hot and two
crossed corners (R22 to R24). A reading of the corners work and of its whole
sign-off run added R25 to R31, on the characterisation that feeds the model,
the cost of CI, power and the third harmonic. The stage 1 that answered
R29 and R31, with its current set from ibias and its NMOS diode loads on a
regulated rail, was reviewed from the specification, the plan and the
changed netlists alone, by hand calculation and by small simulations of
the changed blocks with stand-in loads at the nine corners (R32 to R36).
Each finding is kept below with its failing case, its severity, the fix
taken, and the bench or run that shows it. No limit of the specification
was eased for any of them.

1. Findings
-----------

The table lists every finding. A bench named here is a plain deck in
``benches/`` or a command bench of ``signoff/tiller_tap.toml``; a row marked
pending is on ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering bench or run
   * - R0
     - serious
     - With full-frame write and read windows a cap is rewritten before code
       8 can read it, so eight caps give seven codes.
     - Write window of five slots and read window of three per frame, from
       one latch per path and its non-overlapping complement (clocks).
     - ``tap`` at codes 8, 4 and 1 in one run; the sequencer bench checks
       that no cap is gated for write and read at once.
   * - R1
     - serious
     - A complementary follower has its PMOS off at ss_cold, 1.62 V, so the
       input buffer loses its pull-up.
     - All-NMOS push-pull follower, both halves AC-coupled and
       replica-biased from ibias.
     - ``frontend``: gate levels against the 0.15 V rule, quiescent current,
       and a full-scale 120 MHz transient with the eight samplers as load.
   * - R2
     - serious
     - Stages biased at the trip point carry a few percent of their tt
       current at ss_cold, so stage-1 writes and stage-3 gain fall apart.
     - lvt NMOS at L of 0.5 um or more with short PMOS; current-defined
       stages from ibias; stage 3 degenerated with a defined tail.
     - ``frontend`` operating points and write residue at window close;
       ``tap`` at ss_cold; ``model_gain`` pending (no agreement bench yet).
   * - R3
     - serious
     - Path offsets of 2 mV fail the -30 dBc offset tones in four of ten seed
       sets.
     - Path offset budget of 1.0 mV, cap offset 2.0 mV, large stage-1 NMOS.
     - ``spurs`` with mismatch, pending (no spurs bench or model yet).
   * - R4
     - serious
     - Whole-circuit runs of several microseconds make CI take 45 to 120
       minutes.
     - Runs of 0.35 to 0.39 us, all three codes in one tap run, trtol kept at
       7 with the XSPICE bridges, CPU time of each run recorded.
     - The CPU times in the datasheet, from ``signoff run``.
   * - R5
     - serious
     - AC coupling at 1 MHz or lower needs about a microsecond to settle,
       against a 100 ns start-up.
     - Coupling corner at or below 2 MHz, start-up limit 1 us, and diode
       fast-settle paths across the bias resistors of the input buffer and
       driver.
     - ``startup`` at every corner; ``band`` at 21.875 MHz shows the
       fast-settle paths idle.
   * - R6
     - moderate
     - Stage-3 enables taken straight from the phases leave gaps with no
       path driving, a gain loss and a 400 MHz common-mode notch.
     - E3 latch per path set by ph[x+1] and reset by ph[x+2]; order at
       ph[x+2] is E3 off, WR off, WW on.
     - ``backend``: slot average against the static output and the
       common-mode ripple, with the real clocks.
   * - R7
     - moderate
     - The block gains do not close to 0 dB, so noise referred to the input
       grows.
     - Noise terms are referred through the measured gains of each block.
     - ``noise`` prints each block gain and each term at its node and at the
       input; ``agreement`` pending.
   * - R8
     - moderate
     - Stage-3 current through the driver moves the output common mode out
       of 0.8 to 1.0 V.
     - The driver is AC-coupled from the summing nodes and holds its output
       common mode with a CMFB loop.
     - ``backend`` output common mode at every corner; ``stability`` for
       the loop.
   * - R9
     - moderate
     - Transmission gates at V_M have their PMOS off and a slow NMOS, so the
       track time constant reaches 0.75 ns.
     - NMOS-only lvt switches at L = 0.5 um gated from vdd; write switch
       about 1/8 of the sampler's.
     - ``frontend``: track time constant and residue, write residue at
       window close.
   * - R10
     - moderate
     - The SFDR allocation meets its own target in few seed sets.
     - Path gain sigma 0.7 %, skew sigma 10 ps, cap gain sigma 1.5 %.
     - ``spurs`` with mismatch, pending.
   * - R11
     - serious
     - The stage-2 load shares the inverter family and has 0 dB gain, so its
       offset is as large as a dynamic inverter's (about 2 mV) and common to
       the path's eight caps. Path offset then reaches about 2.2 mV, and the
       offset tones miss -30 dBc once mismatch is run.
     - Load auto-zero: while WW_x holds the path's caps off the read node,
       the load rests at its own trip point and a series read cap ahead of
       stage 3, reset to vb3, stores that level (recombiner).
     - ``load_offset`` at ten seeds; ``mismatch`` path offset;
       ``offset_tones`` pending (no spurs bench yet).
   * - R12
     - serious
     - Every stage takes its level from V_M, which moves from 0.63 to
       1.05 V. At ss_cold stage 1 rests 0.30 V above V_M, the write switch
       loses its overdrive and stage 3 loses its tail headroom, so the tap
       is dead (gain -27.9 dB, burst error -13.4 dB).
     - Stage 1 is a split inverter, four times the stage-2 inverter, whose
       output rests at V_M by construction. Each read node is AC-coupled to
       its stage-3 pair, whose gate is reset to vb3 from a pair-half
       replica.
     - ``tap``, ``frontend`` and ``backend`` at three corners; the same
       block benches at eight crossed corners, run outside CI.
   * - R13
     - moderate
     - The stage-1 current is set by V_M at the CS gate, 28 to 552 uA per
       side, too little at ss_cold to settle the write.
     - The current is four times the vref replica's trip current, defined
       by the replica rather than by ibias, because a current from ibias
       cannot also rest at V_M without a loop.
     - ``frontend`` operating points and write residue; ``hold`` power.
   * - R14
     - moderate
     - The sampling switch settles three times faster than the track needs,
       while its channel charge enters each path's offset and gain.
     - Sized from the mismatch bench: at W = 30, 15 and 10 um the path
       offset sigma moved by under 0.1 mV and the gain sigma by under
       0.15 %, so the switch stays at 30 um for track residue. Half-size
       dummies on the hold nodes return its charge.
     - ``mismatch`` at tt with sampler copies; ``frontend`` track time
       constant.
   * - R15
     - minor
     - The README's plot needs matplotlib, which ``make deps`` does not
       install.
     - Not made yet; it comes with the datasheet and its plots.
     - None yet.
   * - R16
     - serious
     - After the auto-zero about 7 mV sigma of path offset is left at the
       input against 1.0 mV. The reset stores the load's level but not the
       stage-3 pair's own offset (lvt 20/0.5 pair and 1/8 poly source
       resistors, 3.3 to 3.7 mV at the gate, seen through a gain of 0.46 to
       0.70), and the stage-1 PMOS diode (32/0.15) carries about 2.3 mV of
       VT sigma.
     - Stage 3 inside the auto-zero: while WW_x is high each half is
       closed gate to drain on its own 80/2 PMOS source, so the coupling
       cap stores that half's own gate level for 100 uA. A third drain
       state steers each source, and e3b_x rises only after WR_x. The
       stage-1 and stage-2 devices were enlarged with their family.
     - ``mismatch`` path offset at three corners.
   * - R17
     - moderate
     - The stage-3 current of each half follows its own VT and source
       resistor, about 1.4 % of gain sigma against 0.7 % for the whole
       path.
     - As R16, and source resistors of 4 um poly (1.1 % of mismatch
       against 4.2 %).
     - ``mismatch`` path gain at three corners.
   * - R18
     - moderate
     - Stage 1 has a gain of 0.94 to 0.67 rather than 1 over the corners,
       and the gain ahead of stage 3 falls 4.4 dB from ss_cold to ff_hot.
       The noise margin shrinks to about 14 % by hand estimate at ff_hot.
     - No circuit change. Noise terms are referred through the measured
       gains, and the gain table is kept on the pending list. The reset's
       kT/C is a term of the noise estimate. The load noise that the reset
       samples a second time (about 220 uV at the input by hand estimate)
       is not in it yet.
     - ``noise`` at every corner; ``frontend`` and ``backend`` gains.
   * - R19
     - moderate
     - The stage-3 gates have no DC path while WW_x is low. With every gate
       at 0 V after power-up, the first resets pull vb3 down and the 20 uA
       replica recharges it by about 30 mV a frame.
     - Closed by the change of R16: no gate is reset to vb3 any more, and
       each reaches its own level in its path's first reset.
     - A copy of ``backend`` with every gate at 0 V, run at ss_cold.
   * - R20
     - minor
     - Stage 1 draws about 10 mW at tt against a 6 mW allocation.
     - None needed for the limit at first. The tap now draws 47.4 mW at tt
       against 50 mW and 109 mW at ff_hot (R29).
     - ``hold`` power at tt.
   * - R21
     - minor
     - The coupling cap's bottom plate sits on the stage-3 gate, and the
       gates have no wire estimate.
     - Top plate on the gate, bottom plate on the read node, and 15 fF on
       each gate.
     - ``backend`` slot error and ``tap`` at three corners.

   * - R22
     - moderate
     - With the stage-3 pair inside the auto-zero its offset is set by the
       two 80/2 reset sources: 0.44 % of current sigma between the halves
       at tt (0.51 % at ss_cold, 30 seeds) through 0.80 mS gives 0.54 to
       0.60 mV at the gate, and 0.68 to 0.77 mV at the input against the
       plan's 0.4 mV share.
     - Sources and their diode at 160/4, four times the gate area (about
       90 pF on vbr). Start-up, slot error and noise stayed as they were.
     - ``mismatch`` path offset, pending with its figures; ``startup``.
   * - R23
     - minor
     - The reset loop leaves 162 uV (tt) to 202 uV (ff_hot) of noise across
       the coupling caps at 105 C, about 1.55 times 2kT/C, a fourth sampled
       term that the plan's noise table lacks.
     - The noise bench takes the term from a .noise run of the reset loop
       with the bank's load at its trip point.
     - ``noise`` at every corner.
   * - R24
     - minor
     - The sixteen reset sources run all the time, so stage 3 draws about
       4.1 mW at tt against the plan's 1 mW (2.9 mW before the change).
     - None taken. The tap draws 47.4 mW at tt against 50 mW and 109 mW at
       ff_hot (R29).
     - ``hold`` power at tt.
   * - R25
     - serious
     - Stage 2 was taken from operating points with the cap node driven
       (read gain 0.93 at tt), while a written, held and floating cap read
       through its inverter gives 1.06, so block gains multiplied to +3.3,
       +5.0 and -0.8 dB against the tap's +4.5, +7.6 and +0.6 dB.
     - The spurs bench (``tillertap/characterise.py``) writes, holds and
       reads each path's cap in a transient with the real clocks, drive
       gates and load, and moves the 64 caps' operating points by that
       transient's line.
     - ``agreement`` at three corners (model_gain).
   * - R26
     - serious
     - The first stage-3 reads of paths 1 to 4 fell within a frame of the
       latch state given by ``.ic``, which left a fixed -0.6 to +1.3 %
       pattern on the per-path gains, and each row took path 0 or cap 0
       alone.
     - A settling frame before every reading, and each mismatch figure the
       rms over all eight paths or all 64 caps of a sample, the mean over
       the ten seeds judged, so that a systematic pattern stays in the row.
       After the run of a4a520c, each hold node tied to the input's common
       mode in the transient's operating point and let go at 20 ps, since
       at ss_cold every stage 1 started off (note "Characterisation figures
       that follow the order of the levels").
     - ``spurs`` rows; ``agreement`` prints the spread with mismatch off at
       each corner.
   * - R27
     - moderate
     - Stage 3 was fed from 1 kohm with no read cap and averaged late in its
       slot, while the read path settles with a time constant near 1.3 ns
       at ss_cold.
     - Stage 3 is fed from each path's own read path (a bank cut down to
       the cap in use, its loads and every parasitic capacitance) and
       averaged over the whole E3 high time, whose width and centre go to
       the model.
     - ``spurs`` and ``agreement`` at ss_cold.
   * - R28
     - minor
     - The start-up bench did not watch vbr, which settles last at
       ss_cold.
     - vbr, the dump node and bn3 are watched.
     - ``startup`` at three corners.
   * - R29
     - moderate
     - Stage 1 draws 4.5 times the vref replica's trip current, so the tap
       takes 47.4 mW at tt against 50 mW and 109 mW at ff_hot. R20 and R24
       had said it drew well under the limit.
     - R20 and R24 corrected. Stage 1 rebuilt as an lvt common-source
       device on an lvt diode load from a shared rail: its current is set
       by ibias through the held level, and one shunt loop holds the rail
       so that a replica half rests at V_M.
     - ``hold`` power at tt, printed at ss_cold and ff_hot; ``stability``
       and ``startup`` with the rail loop.
   * - R30
     - serious
     - The whole CI run took 192 to 230 CPU-minutes before the agreement
       and spurs benches, so on a two-core machine it would pass its 120
       minutes.
     - Stage-1 fault and start-up fault aimed at single runs. The edges
       of a frame were counted and the selects moved onto the phase edge,
       which added time points (note "Step control of the whole-circuit
       benches", section 6). The bank's extraction with its parallel
       fingers merged into devices with nf in every run of the tap, and a
       250 ps step limit in the characterisation (notes "Extracted bank
       with its fingers merged", "Whole CI run over its CPU time").
     - CPU time of each whole ``.ci/run``; pending (ci_time, spurs_time).
   * - R31
     - serious
     - A full-scale f0 tone's third harmonic folds to 95.3 MHz at -31.6 dBc
       at ss_cold (-40.3 dBc at tt), which alone takes SFDR below 36 dBc.
       Stage 3 makes most of it, stage 1 is still settling at ss_cold.
     - The model takes each stage's cubic term from the characterisation
       at full scale. Stage 1 rebuilt (R29), so that it settles within its
       write window at ss_cold, and the input buffer's pull-down driven
       by 7 of its 56 um, which takes the buffer's gain from +4.3 to
       +0.4 dB and every later stage's swing down with it. Stage 3 is
       unchanged.
     - ``harmonic`` row at most -42 dBc at three corners (project row);
       ``spurs`` sfdr at every corner.
   * - R32
     - moderate
     - The stage-1 offset was sized with nfet_01v8's matching, 3.36 mV um,
       but both devices are lvt, at 5.46 mV um in the kit. With the first
       sizes (36/1 and 54/1.5) a side carries 1.09 mV, 1.55 mV
       differentially at the hold nodes, against the 0.8 mV share.
     - Input device 48/1.33 and load 72/2, the largest that the track time
       allows: 1.15 mV over 40 seeds of a scratch operating point. The
       share is still missed, so path_offset stays pending (note "Stage-1
       offset of the lvt pair").
     - ``spurs`` path_offset at three corners; pending.
   * - R33
     - minor
     - The hold level now follows the stage-1 replica instead of V_M. At
       ss_cold it is 0.687 V against V_M of 0.603 V, and the sampling
       switch keeps 0.236 V of overdrive against the plan's 0.3 V; the
       tracked hold node's third harmonic is -61.2 dBc there.
     - None. The track time constant and the tap's harmonic are met with
       it; a lower level would need a lower current density in stage 1
       and so larger devices on the hold node.
     - ``frontend`` track_tau at three corners and the crossings;
       ``harmonic`` hold-node figure.
   * - R34
     - minor
     - The rail's feed PMOS leaves saturation at ff, 105 C, 1.62 V (V_DS
       0.224 V against V_dsat 0.255 V). With a 3 sigma feed mismatch and
       every path at the full-scale peak, the shunt keeps 4 % of the feed
       at sf, -40 C, and regulation is lost at 1.36 times full scale.
     - The feed's NMOS mirror was enlarged to 12/1.33. In the same 3 sigma
       case the rail still regulates at the specified full scale, so the
       PMOS feed was left as it is.
     - ``frontend`` stage1_level at three corners and the crossings.
   * - R35
     - minor
     - Stage 1 takes 6.75 mW at tt with its rail (1.6 mW of it the shunt's
       standing current) against the 6 mW share of the power budget.
     - None. The tap's total at tt is well inside the 35 mW target.
     - ``hold`` power at tt.
   * - R36
     - minor
     - Comments disagreed with the netlists: stage-1 sizes and W/L, the
       rail's feed ratio, and vref's cap, which no longer holds the input
       buffer's replica.
     - Comments corrected with the final sizes.
     - None needed.

2. Outcome of the covering runs
------------------------------

The table gives what the covering benches showed in the whole run of
``.ci/run`` on commit 2b57680, on the schematic with the extracted bank, at
tt, ss_cold and ff_hot, and in the runs named where they were made outside
CI. The crossed corners were run by ``make crossed`` on the same circuit.
R25 to R28 and R30 cite the whole run of commit acc9527, on the same
circuit with the spurs and agreement benches added, the bank's fingers
merged and the characterisation's start mended, and name the run of
a4a520c where they compare. R29, R31 and R32 to R36 cite the whole run of
commit 7ce1cce, with the rebuilt stage 1, its rail and the input buffer's
lower gain, and the crossings of ``make crossed`` on the same circuit.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - ID
     - Outcome
   * - R0
     - The tap delays codes 8, 4 and 1 by 161.960, 81.950 and 21.949 ns at
       tt with a burst error of -32.9 dB. The sequencer bench finds no
       failure.
   * - R1
     - The coupled gates sit at least 0.31 V from either rail at the three
       corners and at least 0.23 V at the eight crossed corners, with the
       pull-ups in isolated p-wells.
   * - R2
     - Closed by R12 and R13. The write residue is 0.0001, 0.068 and 0.0002 %
       at tt, ss_cold and ff_hot, and the tap's burst error at ss_cold is
       -32.1 dB.
   * - R5
     - Start-up settles in 692, 668 and 616 ns (692, 770 and 630 ns in the
       run of a4a520c, which also watches vbr), and within 1000 ns at seven
       of the eight crossed corners (1030 ns at ff, 105 C, 1.98 V with res
       and cap high, on the pending list). The band gains are flat within
       1.52 dB at every corner.
   * - R6
     - The slot average is within 0.53, 0.79 and 0.33 % of the static value,
       and within 1 % at seven of the eight crossed corners (1.36 % at ss,
       -40 C, 1.98 V, on the pending list).
   * - R8
     - The output common mode is 0.896, 0.891 and 0.907 V, and 0.844 to
       0.946 V at the eight crossed corners, with the CMFB reference taken
       from an NMOS diode. The CMFB loop has at least 94 degrees of phase
       margin.
   * - R9
     - The track time constant is 97, 78 and 124 ps, with the enlarged
       stage-1 NMOS on the hold node.
   * - R11
     - The load offset left at the stage-3 gates after the auto-zero has a
       sigma of 0.064 mV over ten seeds at tt, against a 0.4 mV share.
   * - R12
     - The tap works at every corner: burst error -32.9, -32.1 and -32.2 dB,
       delay error 7.1, 11.8 and 4.3 ps, stage-1 level +0.008, +0.032 and
       +0.007 V against V_M.
   * - R13
     - The stage-1 current while holding is 864, 84 and 2201 uA per side;
       power at tt is 47.4 mW.
   * - R14
     - The switch stays at 30 um. The mismatch bench shows the stage-1
       buffer, not the switch, setting the path offset.
   * - R16
     - The path offset sigma fell from 6.02 and 6.19 mV at tt and ff_hot to
       1.27, 1.08 and 1.30 mV at the three corners with the larger reset
       sources of R22, still above 1.0 mV (on the pending list, three
       attempts recorded). Taken over all eight paths in the spurs bench
       of a4a520c it is 1.16 mV at tt and 1.22 mV at ff_hot.
   * - R17
     - The path gain sigma is 0.52, 1.15 and 0.47 %: met at tt and ff_hot,
       missed at ss_cold (on the pending list). Over all eight paths in the
       spurs bench of a4a520c it is 0.56, 2.31 and 0.40 %, the ss_cold
       figure with the characterisation's pattern of R26 in it.
   * - R18
     - The noise estimate at 105 C is 0.363, 0.304 and 0.415 mV, within the
       1.0 mV limit at each corner's process and supply, with the reset term
       of R23 in it. The tap gain spans +0.6 to +7.6 dB over the corners.
   * - R19
     - On a copy of the back-end testbench at ss_cold with every gate side
       at 0 V, every gate was within 15 mV of its level 12.5 ns after its
       path's first reset (note "Stage-3 pair inside the auto-zero").
   * - R20
     - Power at tt is 47.4 mW against 50 mW, most of it in stage 1 at 4.5
       times the enlarged stage-2 inverter, and 109 mW at ff_hot.
   * - R21
     - The slot error at ff_hot fell from 0.91 to 0.75 % with the gate wire
       estimate and the plate order in place, on the back-end testbench.
   * - R22
     - The path offset fell from 1.41, 1.18 and 1.48 mV to 1.27, 1.08 and
       1.30 mV at tt, ss_cold and ff_hot (whole run of 2b57680). Path 0's
       stage-1 offset alone now has a sigma of 1.07 to 1.25 mV over the same
       seeds, so stage 1 sets what is left (note "Path mismatch attempts").
   * - R23
     - The noise bench's reset term is 181 uV at the gates and 202 uV at the
       input at tt and 105 C (noise bench run outside CI).
   * - R24
     - Power at tt is 47.4 mW against 50 mW, and 109 mW at ff_hot.
   * - R25
     - Written, held and read in the transient, a cap reads with a gain of
       1.054 at tt against 0.973 for its driven operating point. The model
       built on the characterisation reads its code-8 gain 0.171 and
       0.177 dB above the whole circuit's at tt and ff_hot and 0.235 dB
       below at ss_cold, within the model_gain row's 0.3 dB (0.574 dB above
       at ss_cold in the run of a4a520c, before the start of R26 was
       mended); the whole circuit still drifts at ss_cold (pending,
       agreement_ss_cold_drift).
   * - R26
     - With mismatch off the per-path gain spread is 0.73, 1.69 and 0.75 %
       and the offset spread 0.05, 1.02 and 0.06 mV at tt, ss_cold and
       ff_hot (agreement bench), against 3.88 % and 9.43 mV at ss_cold in
       the run of a4a520c, where the transient started with every stage 1
       off. What is left follows the order of the characterisation's
       levels, most at ss_cold, where stage 1 is still settling when its
       write window closes (note "Characterisation figures that follow the
       order of the levels"); path_gain misses at ss_cold (1.55 %,
       pending).
   * - R27
     - The E3 pulse is 2.536, 2.533 and 2.536 ns wide, centred 1.547,
       1.647 and 1.502 ns into its slot, and 7.7, 7.9 and 7.1 % of the slot
       before settles into each read. Both go to the model.
   * - R28
     - Start-up settles in 656, 697 and 630 ns, vbr last at each corner
       (692, 770 and 630 ns in the run of a4a520c).
   * - R29
     - The hold bench reads 28.7 mW at tt, 17.5 mW at ss_cold and
       47.3 mW at ff_hot (47.4, 14.9 and 109.4 mW before). Each stage-1
       side carries 168, 148 and 178 uA, set by ibias through the held
       level, against 864, 84 and 2201 uA before.
   * - R30
     - The whole run took 236.3 CPU-minutes and 46.4 minutes on 8 cores,
       against 200 CPU-minutes (386.9 and 77.1 in the run of a4a520c):
       spurs about 101 (162 to 215 CPU-s a sample on average) and
       agreement about 47 (a 340 ns record, note "Agreement bench: fit
       window and the drift at ss_cold"). Pending after three attempts
       (note "Whole CI run over its CPU time"). The run of 7ce1cce adds
       the harmonic and flow benches (section 6 of the README).
   * - R31
     - The harmonic bench's output reads -48.03, -45.40 and -50.50 dBc at
       tt, ss_cold and ff_hot (110 MHz, folded to 70 MHz), against
       -41.31, -30.95 and -44.57 dBc on the earlier circuit; the summing
       node, -51.08, -47.71 and -53.45 dBc, now leads at every corner. The
       model's SFDR, worst of ten seeds, is 45.47, 39.83 and 46.81 dBc, so
       sfdr is met at every corner; the stretch row of 42 dBc is still
       missed at ss_cold.
   * - R32
     - The spurs bench gives a path offset of 1.24, 1.28 and 1.26 mV at
       tt, ss_cold and ff_hot (1.27, 1.21 and 1.35 mV before); pending.
   * - R33
     - track_tau is 82.1, 126.0 and 72.8 ps at tt, ss_cold and ff_hot and
       at most 127.1 ps at the crossings; the hold node's third harmonic
       in the harmonic bench is -72.3, -59.0 and -72.7 dBc.
   * - R34
     - stage1_level is -0.001, -0.004 and -0.017 V at tt, ss_cold and
       ff_hot and within -0.016 to +0.002 V at the eight crossings.
   * - R35
     - See R29.
   * - R36
     - None needed.

3. Checks that found nothing
----------------------------

The reading also confirmed that codes 1 to 8 map to 20 ns times the code plus
a latency of about 2 ns, that no cap is written and read at once, and that the
selects change at least a slot away from the window edges. The tap bench at tt
measured a latency of 1.89 ns.

The review of the changed stage levels also worked the cases below through
the netlists and found them to hold. Each was run at the operating point of
the nine corners or in a one-path transient at ss_cold and ff_hot.

- The stage-1 output rests 7 to 13 mV from V_M at every corner, and the
  hold node sits 10 to 36 mV from V_M once the dummy switches have acted.
- The stage-1 NMOS keeps at least 0.4 V of drain-source margin over its
  saturation voltage at full scale.
- The write cap is within 0.01 mV of the stage-1 output at the close of its
  12.26 ns window at ss_cold and ff_hot.
- At ph[x+2] rising at ss_cold, E3_x falls 371 ps after the edge, WR_x
  208 ps later and WW_x 340 ps after that. At ph[x+7] rising the reset
  opens before the write enable falls and 650 ps before the read enable
  rises.
- The reset leaves 0.21 % of the previous read on the gate, and the read
  node settles to 0.04 %.
- The coupling ratio is 0.911 to 0.917, and each pair half carries 106 to
  120 uA over the nine corners with at least 0.47 V of drain margin.
- vb3 ripples by 8 to 22 mV, in common mode and at the same phase for every
  path. The reset's injection moves the gate common mode by -10 to +18 mV on
  every path alike, about 0.1 mV differentially by hand estimate.
- With every reset closed, vb3 starts up within 0.59 us at ss_cold.
