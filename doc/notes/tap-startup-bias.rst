Slow start-up of the bias lines in the whole tap
================================================

1. Failure
----------

The startup bench (supply ramp of 100 ns, clocks stopped, selects low) at tt
gave a worst settling of 1314 ns after the ramp, against the 1000 ns limit.
The input-buffer pull-up gates were last, behind vbup (1147 ns), vm (876 ns)
and vbn (483 ns).

2. Cause
--------

vbn is charged by the 20 uA of ibias alone. The stage-3 tail sinks were
nfet_01v8 at w=40 l=2, eight of them, which put about 6 pF of gate on vbn, so
vbn slewed for several hundred ns. The input-buffer replicas ran at 1/40 of
the follower (20 uA) and had to charge four 3 pF coupling capacitors through
their bias resistors, so they slewed as well, and vm was pulled down by its
replica sink until the pull-up replica caught up.

3. Fix
------

The tail sinks are now w=10 l=0.5, with about a sixteenth of the gate area.
The PMOS bias branch carries 40 uA instead of 10. The replicas run at 1/10
(80 uA), the bias resistors are 26 kohm (coupling corner 1.8 MHz), and diode
pairs across the bias resistors of the input buffer and the driver take the
coupled gates most of the way at power-up and stay off for the signal. The
startup bench at tt then gave 730 ns, with the driver's NMOS gates last.
