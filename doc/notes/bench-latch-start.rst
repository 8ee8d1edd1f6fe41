Hold step from the clock latches' starting state
================================================

1. Failure
----------

The first hold run at tt gave a code-8 gain 1.00 dB above the code-1 gain,
against a limit of 0.5 dB. Fits over 40 ns windows of the same record showed
the code-1 gain rising from -6.2 dB at 20 ns to -0.3 dB at 100 ns, while the
code-8 windows later in the run stayed within 0.4 dB of -0.1 dB.

2. Cause
--------

The run starts from the operating point with the phases low, where every SR
latch of the clocks block sits half-way between its states. All eight stage-3
tails then conducted, and a diagnostic run showed the summing nodes at 1.53 V
at the start against 1.72 V once the clocks had run. The driver couples the
summing nodes through 3 pF into 35 kohm, so its gate bias, and with it the
gain, drifted for more than 100 ns, across the code-1 fit window.

3. Fix
------

The bench fixture now starts the latches as they are at the end of slot 7 (e3
of path 6 and the write windows of paths 1 to 5 on), with .ic on the latch
nodes. In the diagnostic run the summing nodes then started at 1.73 V and the
driver's gate bias stayed within 5 mV. The hold run at tt gave a step of
0.011 dB, and the whole sign-off run 0.003, 0.077 and -0.010 dB at tt,
ss_cold and ff_hot.
