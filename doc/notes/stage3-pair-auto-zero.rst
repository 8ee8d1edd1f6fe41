Stage-3 pair inside the auto-zero
=================================

1. Failure
----------

The mismatch bench left a path offset sigma of 6.02, 2.31 and 6.19 mV at
the tap input at tt, ss_cold and ff_hot against 1.0 mV, and a path gain
sigma of 1.53, 4.48 and 1.35 % against 0.7 % (design review R16, R17).

2. Cause
--------

Each stage-3 gate was reset to vb3, one level for every half. The coupling
cap then stored the shared load's trip point, but each half's current
still followed its own VT (lvt 20/0.5, 1.7 mV sigma) and its own source
resistor (1/8 generic poly: 12 %um of mismatch, 4.2 % at that size,
1.6 mV of I R). That is 3.3 to 3.7 mV between the halves at the gate, and
the same draws moved each half's current, hence its gain. Once the current
is defined, the source resistor still sets the gain through
gm_eff = 1 / (1/gm + R_S), about 0.35 of its own mismatch.

The per-stage split of the mismatch bench's own lines (the stage lines of
``mismatch.log`` of each sample, the load's offset moved from stage 3 to
stage 2, each term as a deviation from the mean of eight and scaled to one
path) showed, at tt over four seeds before the change: stage 1 3.85 mV,
stage 2 1.22 mV, stage 3 2.26 mV at the input (2.48 mV at the stage-3
input), and a stage-3 gain sigma of 1.23 % of the path's 0.81 %.

3. Fix
------

While ww_x is high each half's gate is closed to its own drain (XZ), and
its drain is fed by its own PMOS source (XI, 80/2, 100 uA) and by nothing
else. Each half settles at the gate level at which it carries its
source's current, and the coupling cap stores that level less the load's
trip point. After the reset each half carries its source's current
whatever its VT and source resistor, so the pair's offset and current are
set by the two sources. Their 160 um2 give about 0.25 % of current sigma
each, about 0.4 mV at the gate between the halves.

The drain has three states, and needs a third steering phase:

======== ========================= ====================================
State    Enables                   Drain
======== ========================= ====================================
read     e3_x high (slot x+1)      summing node (XS, as before)
idle     e3b_x high (slots x+7, x) vdd (XD, as before)
reset    both low (ww_x and after) its own source (XK)
======== ========================= ====================================

e3b_x is now the AND of the e3 latch's complement and wr_x (one NAND in
place of an inverter in clocks.spice), so it stays low through the reset
and rises two gate delays after ww_x has fallen and opened XZ. The
recombiner takes the NOR of e3_x and e3b_x (rs_x) for XK, and its inverse
(rb_x) steers the source to a shared lvt dump diode while the half is not
in reset. The gate is isolated before its drain leaves the reset level.
Going into the reset the drain is undriven for about 0.3 ns at ss_cold and
falls to about 0.37 V, which pulls the gate common mode down 72 mV for
under 1 ns (a stand-in bench of the design review). The recombiner's
ports are unchanged.

Choices that the runs forced:

- Sources switched off into their own drains kicked vbr by 10 mV a slot
  through their channel charge, and the stored gate common mode then
  differed by 10 mV between paths: slot error 1.65 % at tt. With the dump
  the sources never leave saturation, vbr moves by 0.3 mV and the stored
  common mode by 0.6 mV between paths.
- XZ at 16/0.5 put its channel and overlap charge on the gate, since the
  loop holds the drain at the gate level: -40 mV of gate common mode, a
  third of the current. At 8/0.15 it is about -8 mV, and the reset still
  settles in about 1.5 ns at tt, since the loop, not the switch, sets it.
- XK at 8/0.15 dropped 0.64 V at ss_cold (it passes 0.81 V from a 1.62 V
  gate) and put its source into triode. At 32/0.15 it drops 63 mV and the
  source has 0.75 V of drain margin against 0.21 V needed.
- The local mirror is at half the bias mirror's density, so its sink has
  90 mV over its saturation voltage at ss_cold, where vbr is 0.24 V.
- The source resistors are 8 squares of 4 um poly (1.1 % of mismatch).

vb3 and its replica stay, at a smaller cap, as the level at which the
benches hold a coupled gate for their operating points and AC runs; no
device of the circuit uses it. A gate at 0 V after power-up reaches its
level in its path's first reset: on a copy of the back-end bench at
ss_cold with every gate side at 0 V, every gate was within 15 mV of its
level 12.5 ns after its first reset, and the summing-node difference was
within 2 % of its final value after 20 ns. Its slow creep after that is
the driver's coupling charging from a zero difference, as in the note
"Back-end testbench with coupled stage-3 inputs".

4. Figures
----------

Mismatch bench, ten seeds a corner, before (commit 0224dae) and after.
The stage figures are the split described in section 2, root mean
square over the seeds of path 0's scaled deviation; the seeds draw
differently once devices are added, so stages 1 and 2 move too.

================================= ============= ============= =============
Figure                            tt            ss_cold       ff_hot
================================= ============= ============= =============
path_offset sigma (mV)            6.02 / 3.43   2.31 / 2.00   6.19 / 3.47
path_gain sigma (%)               1.53 / 0.68   4.48 / 5.46   1.35 / 0.71
stage 3, at the input (mV)        3.39 / 0.62   1.05 / 0.17   3.79 / 0.73
stage 3, at its own input (mV)    3.71 / 0.68   3.83 / 0.73   3.46 / 0.67
stage 1, at the input (mV)        3.84 / 3.80   1.61 / 1.93   3.72 / 3.71
stage 2, at the input (mV)        1.30 / 1.31   0.44 / 0.44   1.41 / 1.41
stage-3 gain (%)                  1.47 / 0.67   1.61 / 0.96   1.38 / 0.67
stage-1 gain (%)                  0.12 / 0.19   3.44 / 3.94   0.09 / 0.09
stage-2 gain (%)                  0.48 / 0.48   2.52 / 2.52   0.20 / 0.20
================================= ============= ============= =============

The path offset is now set by stage 1 (its PMOS diode) and stage 2; the
path gain at ss_cold by stages 1 and 2 in weak inversion.

Back-end, load-offset, start-up, stability and tap benches, before and
after. The start-up and tap figures before are those of the review's CI
run (design review, section 2); the others were run here on 0224dae.

================================= ============= ============= =============
Figure                            tt            ss_cold       ff_hot
================================= ============= ============= =============
slot_error (%)                    0.80 / 0.51   0.32 / 0.79   0.75 / 0.31
out_cm (V)                        0.848 / 0.848 0.810 / 0.809 0.874 / 0.875
startup (ns)                      560 / 729     688 / 689     472 / 616
stability, worst loop (deg)       104.7 / 104.7 103.1 / 103.1 106.2 / 106.2
stability, load loop (deg)        105.6 / 116.6 110.2 / 115.3 107.6 / 117.5
load_offset sigma, tt (mV)        0.046 / 0.054
tap burst error, tt (dB)          -34.6 / -34.8
tap delay error, tt (ps)          3.5 / 4.4
================================= ============= ============= =============

The load_offset figure is now taken against the gate difference at the
end of the reset (section 3 of the bench's header): with each gate reset
to its own drain the gates differ by the pair's own offset during the
reset (3.2 mV sigma, printed as pair_stored_mv), which the caps store on
purpose. The start-up bench settles last on the driver's coupled gates at
tt and ff_hot (729 and 616 ns), with the clocks stopped.

The slot error at ss_cold comes from the clocked paths reading 0.6 to
0.8 % below the static path with the same gate levels (checked on a copy
of the bench at ss_cold, -40 C, 1.98 V, where the gates of the clocked and
static path 0 agree within 0.1 mV); the clocked difference still rises by
0.2 % a frame there, as the driver's couplings charge.

At the crossed corners of tests/cases/crossed.toml the slot error is now
0.55, 0.18, 0.92, 0.44, 0.10, 1.35, 0.51 and 0.62 % at fs_cold_low,
sf_cold_low, fs_hot_high, sf_hot_high, ff_hot_low, ss_cold_high,
ss_cold_rclow and ff_hot_rchigh (before 0.62, 3.39, 2.84, 0.61, 3.80,
4.47, 1.74 and 1.34 %): met at seven of eight. The output common mode
there is unchanged (0.769, 0.769, 0.925, 0.929, 0.882, 0.821, 0.662 and
1.035 V), since it is the driver's.

5. Noise
--------

The reset now samples the noise of the half's diode loop rather than
kT/C through a switch from a stiff vb3. By hand, a diode of transconductance
gm_eff = 1 / (1/gm + R_S + R_tail) with its PMOS source leaves
(xi + gamma gm_p / gm_eff) kT/C on the gate, xi between gamma and 1:
about 1.6 kT/C per half with gm = 1.42 mS, R_S = 385 ohm, gm_p = 0.75 mS.
A .noise run of path 0 in reset, read nodes on a DC source, output
v(gp0, gn0) from 1 kHz to 1 THz, gave 195, 184 and 206 uV at 105 C at tt,
ss and ff with their supplies, against 133 uV for sqrt(2 kT/C) on 0.59 pF:
2.15, 1.9 and 2.4 kT/C per half. Referred to the input through the gains
ahead of the gate that the noise bench measures (0.893, 1.052 and 0.815
at tt, ss_cold and ff_hot), that is 218, 175 and 252 uV, against 149,
126 and 163 uV for the old term.

The noise bench now takes this term from a .noise run of its own: path 0
in reset with the bank's load at its trip point on the read node, and the
noise of the gate less the read node, which is what the cap keeps. At tt
and 105 C it gives 181 uV at the gate and 202 uV at the input, and the
noise estimate 0.474 mV against 1.0 mV (noise bench, schematic).

6. Not done
-----------

- Larger sources (160/4) would halve the stage-3 residual again (to about
  0.35 mV at the gate) for four times the gate area on vbr (about 90 pF)
  and a slower vbr; not tried.
- vb3's replica is kept only as the benches' hold level; it can go once
  the benches hold the gates at a level of their own.
- The start-up bench was not run with the clocks running, which is where
  the new reset acts. With the clocks stopped the latches rest with every
  e3_x and ww_x high, so every half is closed onto the summing node
  (0.77 V at tt), as every path was enabled before. vbr settles about
  120 ns after vbp (at 360 ns of the run at tt), while its 100 uA sink
  pulls the sources' 23 pF of gate down; no reset is defined before.
