Input-buffer pull-up gate near vdd at 1.62 V
============================================

1. Failure
----------

The front-end bench on the schematic held the coupled gate biases of the
input buffer at least 0.20 V from either rail at tt, ss_cold and ff_hot. At
three crossed corners the pull-up gates came closer to vdd than the 0.15 V of
review R1: 0.123 V at ff, 105 C, 1.62 V and at fs, -40 C, 1.62 V, and
0.146 V at fs, 105 C, 1.98 V.

2. Cause
--------

The pull-up gate bias is V_M plus the VGS of the pull-up at its current,
taken from a replica whose source sits on vm. With the body on the
substrate, the pull-up source stood 0.6 to 1.05 V above its body, and body
effect raised its threshold. The overdrive is small (0.16 V at ff, 105 C,
1.62 V), so the threshold sets most of the VGS and a wider follower at the
same current barely helps. In an operating point of the buffer with its
eight samplers (schematic, fs, -40 C, 1.62 V), twice the width gained 25 mV
of margin and cost 0.8 dB of gain.

The same corners also starved the replica. In the same operating point at
ff, 105 C, 1.62 V its PMOS source (XSUP) had 0.12 V across it and gave about
51 uA instead of 80 uA, so the sink below vm drew the difference from the
vref replica and pulled V_M about 15 mV low.

3. Fix
------

The pull-ups and their replica sit in isolated p-wells (deep n-well to vdd)
with the body tied to the source. Without body effect the gate margin grows
by 70 to 125 mV, and the replica source keeps its saturation voltage at
every corner. The pull-up then carries a larger share of the gain, so the
pull-downs are narrowed from 120 um to 56 um (and their replica from 12 um
to 5.6 um) to bring the buffer gain back to its former value. The p-well to
deep n-well junctions are loads of 80 fF on each output and 30 fF on vm.

The buffer output follows V_M, which is now up to 17 mV higher where the
replica had been starved. The smaller switch overdrive that comes with it
raises the track time constant at 105 C by up to 20 ps. The stage-1 level
and the write residue stay within +0.053 V and 0.046 % at every corner.

The startup bench at tt settles in 723 ns, against 560 ns before, with the
driver's NMOS gates last. The same bench with the new driver and the former
buffer gives 560 ns, so the buffer change is the cause. At ss_cold, ff_hot
and ss, -40 C, 1.98 V it settles in 684, 444 and 638 ns (688, 472 and
962 ns before).

The table gives the front-end bench on the schematic before and after the
change. The figures before are those of the earlier crossed-corner runs, and
at ff, 105 C, 1.62 V a rerun of the bench.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Corner
     - Margin before (V)
     - Margin after (V)
     - V_M after (V)
     - Gain after (dB)
     - Track before (ps)
     - Track after (ps)
   * - tt
     - 0.207
     - 0.312
     - 0.836
     - 4.40
     - 68.0
     - 70.2
   * - ss_cold
     - 0.202
     - 0.282
     - 0.639
     - 4.42
     - 57.4
     - 59.3
   * - ff_hot
     - 0.201
     - 0.326
     - 1.053
     - 4.40
     - 79.9
     - 84.3
   * - fs, -40 C, 1.62 V
     - 0.123
     - 0.194
     - 0.720
     - 4.45
     - 69.8
     - 80.2
   * - fs, 105 C, 1.98 V
     - 0.146
     - 0.254
     - 1.068
     - 4.36
     - 108.5
     - 123.4
   * - ff, 105 C, 1.62 V
     - 0.123
     - 0.199
     - 0.833
     - 4.37
     - 114.0
     - 133.5
   * - ff, 105 C, 1.98 V, res and cap high
     - 0.201
     - 0.326
     - 1.053
     - 4.39
     - 95.9
     - 101.1
   * - sf, -40 C, 1.62 V
     - 0.279
     - 0.364
     - 0.616
     - 4.46
     - 40.5
     - 40.6
   * - sf, 105 C, 1.98 V
     - 0.292
     - 0.420
     - 0.966
     - 4.37
     - 72.1
     - 72.9
   * - ss, -40 C, 1.98 V
     - 0.310
     - 0.425
     - 0.850
     - 4.44
     - 39.3
     - 39.3
   * - ss, -40 C, 1.62 V, res and cap low
     - 0.202
     - 0.282
     - 0.639
     - 4.43
     - 48.0
     - 49.6

The buffer gain was 4.38, 4.30 and 4.42 dB at tt, ss_cold and ff_hot, and
4.37 dB at ff, 105 C, 1.62 V.

4. Junction model
-----------------

With the junctions entered as the kit's pw2dn diode, the front-end transient
at fs, 105 C, 1.98 V stopped at 15 ns with a timestep too small at vm, and
the run at ff, 105 C, 1.98 V with res and cap high did not finish in 30
minutes. With fixed capacitors of the same size both runs finish in about
5 minutes, so the junctions are entered as capacitors.
