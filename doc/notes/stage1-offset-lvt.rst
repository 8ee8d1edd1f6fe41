Stage-1 offset of the lvt input pair
====================================

1. Failure
----------

The path offset budget gives stage 1 0.8 mV. With the stage-1 input
device at 36/1 and the load at 54/1.5, both lvt, an operating point of
the input buffer, the stage-1 rail and one tracking sampler with both
inputs on one node gave a stage-1 output offset of 1.52 mV sigma over 40
fixed seeds at tt (schematic, a scratch testbench outside the project).
The same testbench gives 1.71 mV for the earlier split-inverter stage 1.

2. Cause
--------

The kit's VT mismatch for nfet_01v8_lvt is 5.46 mV um per device against
3.36 mV um for nfet_01v8, so an lvt pair of 36 um2 differs by about
1.3 mV. With the input pair at four times its area the same testbench
gave 0.97 mV, and with the loads at four times theirs 1.43 mV, so the
input pair sets most of it. The input pair's gate area loads the hold
node, whose time constant has 150 ps to spend at every corner.

An nfet_01v8 input pair would match 1.6 times better, but its VGS at
160 uA is 0.11 V higher. The held level rises with it, and at ss_cold
the input buffer's pull-up gate would come within 0.12 V of vdd against
the 0.15 V of review R1.

3. Fix
------

The input pair is 48/1.33 (64 um2), which takes the track time constant
at ss_cold from 104 to 126 ps, and the loads are 72/2 (144 um2), both
still at W/L = 36. The same testbench then gives 1.15 mV, still above
the 0.8 mV share, so the path offset row stays on the pending list until
the spurs testbench has been run on this stage 1.

4. Figures
----------

The spurs bench with ten seeds a corner (``signoff sim
signoff/tiller_tap.toml spurs --corner tt,ss_cold,ff_hot``, schematic with
the extracted bank, commit bfc52f9) gives a path offset at the tap input of
1.24, 1.28 and 1.26 mV at tt, ss_cold and ff_hot, against 1.27, 1.21 and
1.35 mV with the split-inverter stage 1 in the whole run of acc9527. The
input buffer's gain fell from +4.3 to +0.4 dB in the same change, so the
stage-1 offset is divided by less on its way to the input, and the row
stays on the pending list.
