tiller-tap design review
========================

The plan was reviewed before any transistor was drawn, by reading and hand
calculation, and a second reading of the plan and the specification added one
more case. Each finding is kept below with its failing case, its severity, the
fix taken, and the bench or run that shows it. No limit of the specification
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
     - Not built yet. The bank description now requires load auto-zero:
       during WW_x the load rests at its own trip point, which a series read
       capacitor stores ahead of stage 3.
     - ``spurs`` offset tones with the auto-zero acting, pending.

2. Outcome of the covering runs
------------------------------

The table gives what the covering benches showed in the whole sign-off run of
the schematic, at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - ID
     - Outcome
   * - R0
     - The tap delays codes 8, 4 and 1 by 161.88, 81.88 and 21.92 ns at tt
       with a burst error of -29.0 dB. The sequencer bench finds no failure.
   * - R1
     - The coupled gates sit at least 0.20 V from either rail at every
       corner, and the full-scale 120 MHz transient runs with the eight
       samplers as load.
   * - R2
     - Still open at ss_cold. The stage-1 output rests 0.295 V above V_M and
       the write residue is 54 %, against 0.027 % at tt. The tap misses its
       burst error there (-13.4 dB).
   * - R5
     - Start-up settles in 569, 792 and 481 ns at tt, ss_cold and ff_hot. The
       band gains are flat within 1.54 dB at every corner with the
       fast-settle paths in place.
   * - R6
     - The slot average is within 0.43, 0.90 and 0.38 % of the static value
       once the stage-3 currents are steered at the drains with
       make-before-break enables; the common-mode ripple is 2.2 to 3.0 mV.
   * - R8
     - The output common mode is 0.850, 0.811 and 0.876 V, and the CMFB loop
       has at least 98 degrees of phase margin.
   * - R9
     - The track time constant is 75, 61 and 90 ps.
   * - R11
     - The case holds: the load offset has a sigma of 3.6 mV over ten seeds
       at tt against its 0.4 mV share.

3. Checks that found nothing
----------------------------

The reading also confirmed that codes 1 to 8 map to 20 ns times the code plus
a latency of about 2 ns, that no cap is written and read at once, and that the
selects change at least a slot away from the window edges. The tap bench at tt
measured a latency of 1.89 ns.
