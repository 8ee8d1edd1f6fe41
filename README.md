# tiller-tap

tiller-tap is a programmable delay tap on SKY130 for the self-interference
canceller of a full-duplex receiver. It samples a differential 20 to 120 MHz
IF at 400 MS/s and releases it 20 ns × code + L later, for codes 1 to 8, with
a latency L of about 1.9 ns at tt. The delay is built from an eight-path
time-interleaved memory of three switched-capacitor stages. Stage 2 writes
each sample during five slots of the frame instead of one, so its switches are
about one eighth of the sampler's and its caps hold for up to eight frames
with little leakage.

Every analog block is hand-written SPICE on the kit's devices
(`nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `cap_mim_m3_1` at 250 fF per
storage node, `res_high_po` and `res_generic_po`). The sequencer is
synthesisable SystemVerilog, co-simulated with the transistors through
ngspice's `d_cosim` on Icarus.

## 1. Block diagram

The signal passes the blocks below in order, differentially. Each block is one
file in `spice/`.

```
 inp/inn ─▶ input_buffer ─▶ sampler ×8 ─▶ bank ×8 ────────▶ recombiner ─▶ driver ─▶ outp/outn
            AC-coupled      stage 1:      stage 2: 8 caps   stage 3: read   CS push-pull,
            all-NMOS        lvt switch,   per side, write   node coupled    AC-coupled,
            push-pull       250 fF, split in WW_x, dynamic  through 0.6 pF, CMFB, into
            follower        inverter that inverters on one  gate reset to   1 pF ∥ 2 kΩ
                            rests at V_M  self-biased load  vb3 in WW_x     per side
 ph[7:0] ─▶ clocks: sampling clocks, E3 latches, WW/WR latches
 sequencer (rtl/sequencer.sv) ─▶ selw[63:0], selr[63:0] ─▶ bank_drive ×8: pi = selw ∧ WW, po = selr ∧ WR
 ibias ─▶ bias: vbn, vbp            vref: replica of the stage-2 inverter, gives V_M
```

Each stage has a level of its own. Stage 1 is a stage-2 inverter at four
times its width, split at the output so that its PMOS and header form the
load, and its output rests at V_M at every corner. Its current is four times
the vref replica's. The read node of each path reaches its stage-3 pair
through a series cap. While WW_x holds the path's caps off the read node, the
shared load rests at its own trip point and the gate side is reset to vb3,
so the cap stores the load's offset and stage 3 gets a common mode of its
own. vb3 comes from a replica of a fifth of one pair half, fed from ibias.

The stage-2 bank of one path is drawn (`layout/bank.py`, `make layout`) and
its extracted netlist is simulated in every whole-circuit run. The cell is
131.3 µm by 27.2 µm, with each write switch and inverter under its own MIM
and the two sides mirrored about the array's axis.

![drawn stage-2 bank of one path](doc/bank_layout.png)

## 2. Results

### 2.1 Rows of the specification

The figures below come from one whole run of `.ci/run` on a clean clone of
commit a3f60a5 (`signoff run` of `signoff/bank.toml` and
`signoff/tiller_tap.toml`) on this kind of machine with 8 cores. Every block
is simulated from its schematic with estimated wire loads, except the
stage-2 bank, whose drawn layout is extracted (capacitance only) and
simulated in all eight paths. No figure of the model exists yet. Corners are
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot
(1.98 V, 105 C, res and cap low). Noise is taken at 105 C at each corner's
process and supply.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, burst error (dB) | ≤ -20 | -34.6 | | | met |
| function, burst error (dB) | ≤ -20 | -34.6 | -31.8 | -33.5 | met |
| delay error (ps) | ≤ 50 | 3.5 | 9.2 | 3.2 | met |
| hold, code 8 less code 1 (dB) | ±0.5 | -0.077 | -0.015 | -0.150 | met |
| band flatness (dB) | ≤ 2.5 | 1.55 | 1.40 | 1.61 | met |
| noise at 105 C, estimate (mV rms) | ≤ 1.0 | 0.458 | 0.389 | 0.516 | met |
| power (mW) | ≤ 50 | 26.8 | | | met |
| startup settling (ns) | ≤ 1000 | 560 | 688 | 472 | met |
| stability, worst phase margin (deg) | ≥ 45 | 104.7 | 103.1 | 106.2 | met |
| sequencer failures, unknown outputs | 0, 0 | 0, 0 | | | met (Icarus) |
| sfdr, offset_tones, model_gain | | | | | not built (model) |
| setup_slack, hold_slack, route | | | | | not built (flow) |

At tt the tap delays codes 8, 4 and 1 by 161.884, 81.884 and 21.889 ns, a
latency L of 1.886 ns, with a gain of +1.3 dB at f0 (+4.9 dB at ss_cold and
-2.2 dB at ff_hot). Its output against the held input, delayed by
20 ns × code + L, is plotted below (`doc/tap_tt.png`, made by
`python3 -m tillertap.plots` from the tap record at tt of that run).

![tap output at codes 8, 4 and 1](doc/tap_tt.png)

### 2.2 Design review rows

The same run holds the project's own rows for the design review, on the
schematic with the extracted bank. The drawn bank's own configuration
(`signoff/bank.toml`, layout extracted) passes with zero DRC errors in
KLayout's deck and Magic's full rules, an LVS match of 106 devices and 32
ports, a read-back error of 0.065, 0.057 and 0.079 mV against 0.5 mV at tt,
ss_cold and ff_hot, and its layout fault caught. The cell is 3571 µm² with 505 fF of
extracted wiring.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gate_margin, input buffer (V) | ≥ 0.15 | 0.207 | 0.202 | 0.201 | met |
| stage1_level, against V_M (V) | ±0.15 | +0.027 | +0.069 | +0.031 | met |
| track_tau (ps) | ≤ 150 | 68.0 | 57.4 | 79.9 | met |
| write_residue (%) | ≤ 0.1 | 0.010 | 0.079 | 0.015 | met |
| slot_error, stage 3 (%) | ≤ 1 | 0.80 | 0.32 | 0.75 | met |
| out_cm (V) | 0.8 to 1.0 | 0.848 | 0.810 | 0.874 | met |
| load_offset after auto-zero, sigma of 10 seeds (mV) | ≤ 0.4 | 0.046 | | | met |

### 2.3 Mismatch

The mismatch bench of the same run gives the sigma over ten fixed seeds at
each corner, on the schematic with the extracted bank. Each figure is one
path's or one cap's deviation from the mean of its eight in a sample, scaled
by √(8/7).

| Row | Budget | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| path_gain (%) | ≤ 0.7 | 1.53 | 4.48 | 1.35 | missed |
| path_offset, at the input (mV) | ≤ 1.0 | 6.02 | 2.31 | 6.19 | missed |
| cap_offset, at the input (mV) | ≤ 2.0 | 2.70 | 0.72 | 2.88 | missed at tt, ff_hot |
| cap_gain (%) | ≤ 1.5 | 0.56 | 2.44 | 0.23 | missed at ss_cold |
| skew (ps) | ≤ 10 | 1.50 | 3.20 | 1.08 | met |

The path offset comes mostly from stage 3, whose pair is not inside the
auto-zero, and from the stage-1 PMOS diode, which is short and carries a
large VT sigma. The cap offset comes from the small stage-2 inverter
devices. These are findings R16 and R17 of `doc/design_review.rst` and stand
on `signoff/pending`. The sampling switch was sized from this bench: at a
width of 30, 15 and 10 µm the path offset sigma at tt moved by less than
0.1 mV and the gain sigma by less than 0.15 %, so it stays at 30 µm for
its track residue.

### 2.4 Stage currents and gains

The front-end and back-end benches of the same run print each stage's
current and small-signal gain at f0.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| V_M (V) | 0.831 | 0.630 | 1.046 |
| input buffer current (mA) | 1.85 | 1.74 | 1.91 |
| stage-1 current per side, holding (µA) | 354 | 34 | 819 |
| stage-2 inverter current (µA) | 97 | 12 | 221 |
| vb3 (V) | 0.761 | 0.822 | 0.700 |
| stage-3 tail current (µA) | 228 | 219 | 217 |
| driver current (mA) | 2.57 | 2.31 | 2.88 |
| input buffer gain (dB) | +4.38 | +4.30 | +4.42 |
| stage-1 gain (dB) | -2.18 | +0.01 | -3.30 |
| stage-2 gain (dB) | -1.43 | -2.53 | -1.83 |
| coupling cap (dB) | -0.95 | -0.83 | -1.10 |
| coupling, stage 3 and driver (dB) | +1.08 | +2.49 | -0.73 |

The gains differ from the plan's table (input buffer -1 dB, stages 1 and 2
at 0 dB, stage 3 with the driver +2 dB). The input buffer gains about 4.4 dB
at every corner, and stage 1 falls from 0 dB at ss_cold to -3.3 dB at
ff_hot, because the gain of a split inverter is gm_n/gm_p, which follows the
inversion level. The noise estimate refers every term through these
measured gains. The gain table stays on `signoff/pending`.

### 2.5 Crossed corners

The block benches were run once, outside CI, at the crossings of process,
supply, temperature and passives that the specification's ranges allow, on
the schematic (`signoff sim` with a configuration of that corner alone). V_M
ranges from 0.614 V (sf, -40 C, 1.62 V) to 1.055 V (fs, 105 C, 1.98 V). The
table gives each figure against the limit of its project row; a figure
outside its limit is marked with an asterisk and stands on
`signoff/pending`.

| Crossing | V_M (V) | gate_margin (V) | stage1_level (V) | track_tau (ps) | write_residue (%) | slot_error (%) | out_cm (V) | startup (ns) | phase margin (deg) | bank read error (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | | ≥ 0.15 | ±0.15 | ≤ 150 | ≤ 0.1 | ≤ 1 | 0.8 to 1.0 | ≤ 1000 | ≥ 45 | ≤ 0.5 |
| fs, -40 C, 1.62 V | 0.703 | 0.123 * | +0.080 | 69.8 | 0.018 | 0.62 | 0.769 * | 546 | 108.7 | 0.026 |
| sf, -40 C, 1.62 V | 0.614 | 0.279 | +0.038 | 40.5 | 0.005 | 3.39 * | 0.769 * | 563 | 106.5 | 0.047 |
| fs, 105 C, 1.98 V | 1.055 | 0.146 * | +0.055 | 108.5 | 0.040 | 2.84 * | 0.923 | 585 | 106.6 | 0.002 |
| sf, 105 C, 1.98 V | 0.964 | 0.292 | +0.018 | 72.1 | 0.007 | 0.61 | 0.929 | 582 | 100.8 | 0.027 |
| ff, 105 C, 1.62 V | 0.818 | 0.123 * | +0.084 | 114.1 | 0.013 | 3.80 * | 0.882 | 572 | 109.9 | 0.011 |
| ss, -40 C, 1.98 V | 0.849 | 0.310 | +0.010 | 39.3 | 0.003 | 4.47 * | 0.821 | 962 | 98.2 | 0.010 |
| ss, -40 C, 1.62 V, res and cap low | 0.630 | 0.202 | +0.070 | 48.0 | 0.010 | 1.74 * | 0.662 * | 808 | 107.4 | 0.023 |
| ff, 105 C, 1.98 V, res and cap high | 1.046 | 0.201 | +0.031 | 95.9 | 0.016 | 1.34 * | 1.034 * | 728 | 105.5 | 0.016 |

Three blocks miss at the crossings. The recombiner's slot error exceeds 1 %
at six of the eight, so the stage-3 handover with the coupled gates depends
on the balance of NMOS and PMOS and on supply in a way that the three locked
corners do not show. The driver's output common mode follows the resistor
corner, because its reference takes most of its level from a current in a
poly resistor. The input buffer's pull-up gate bias comes within 0.15 V of
vdd at 1.62 V with a fast NMOS. None of these was mended yet.

Rows not met or not built yet are listed, each with its reason, in
`signoff/pending`, which CI prints.

## 3. Ports

The top cell `tiller_tap` (`spice/tiller_tap.spice`) has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | 200 mVpp differential through 50 Ω per side, AC-coupled on chip |
| outp, outn | out | into 1 pF ∥ 2 kΩ per side, common mode 0.8 to 1.0 V |
| ibias | in | 20 µA into the pin |
| ph0 to ph7 | in | 50 MHz phases, ph[k] high for 2.4 ns from k × 2.5 ns, 50 ps edges |
| selw0 to selw63, selr0 to selr63 | in | one-hot write and read selects from the sequencer, bit 8x + y for path x, cap y |

The sequencer (`rtl/sequencer.sv`) takes ph[7:0], rst_n and code[3:0]. Code 0
reads as 1 and codes 9 to 15 read as 8. rst_n is asynchronous and clears every
select. Its co-simulation wrapper (`rtl/sequencer_cosim.sv`) has one input vector
and four 32-bit output words, because the Icarus bridge of ngspice 45 carries
at most 32 bits per port; `spice/sequencer_cosim.inc` is the ngspice side.

## 4. Set-up

The project needs ngspice 45, Icarus Verilog, Python 3.11 with pip, KLayout's
Python module under `$PYTHON_EXE`, Magic and Netgen, and the `signoff` command
with the SKY130 kit under `$PDK_ROOT`, as installed on this kind of machine. `signoff` is the project's sign-off tool: only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that
failed is on the pending list.

Run the main job, the tap bench at typical, which prints the three delays and
the burst error:

    make tap

Run the tests, the same command that `.ci/run` calls:

    make check

`make check` draws the bank (`make layout`, which writes `build/gds/bank.gds`),
runs the Python tests and then `signoff run`, whole, on each configuration in
`signoff/`: `bank.toml` (DRC, LVS and the read-back row of the drawn bank) and
`tiller_tap.toml` (every row of the whole tap, with the extracted bank).

## 5. Benches

The benches are plain ngspice decks in `benches/` unless noted. Each
whole-circuit deck includes `benches/fixture.inc`, which feeds the phases
through 50 Ω with 50 ps edges, the inputs through 50 Ω per side, runs the
sequencer through `d_cosim` with 300 ps select edges, and loads the outputs
with 1 pF and 2 kΩ per side.

| Bench | What it does | Rows |
|---|---|---|
| tap | f0 bursts in a 30 ns raised-cosine envelope at codes 8, 4 and 1 in one 380 ns run | function_tt, function, delay |
| hold | f0 tone at code 1 then code 8, 220 ns; the two fit windows of two frames read the same samples; supply power over those frames | hold, power |
| band | tones at 21.875, 71.875 and 121.875 MHz at code 1, 135 ns, fitted jointly with their hold images over 40 slots | band |
| noise | command bench (`tillertap/noise.py`): .noise of each block in its active state and the sampled noise of three transfers, at 105 C; an estimate, since ngspice has no periodic noise analysis | noise |
| startup | supply ramp 0 to vdd in 100 ns, clocks stopped, selects low, 2.5 µs | startup |
| stability | loop gain by Tian's method of the CMFB loop, vref and a stage-2 load, with their real loads | stability |
| sequencer | command bench: the cocotb bench on Icarus (`tests/sequencer`) | sequencer, sequencer_reset |
| frontend | input buffer, samplers and banks with the real clocks | project rows for review items R1, R2, R9 |
| backend | recombiner and driver with the real clocks, read steps timed as a bank's, stage currents and gains | project rows for review items R6, R8 |
| load_offset | one bank and its stage-3 inputs with mismatch, ten seeds at tt: the load offset left at the stage-3 gates after the auto-zero | load_offset (R11) |
| mismatch | command bench (`tillertap/mismatch.py`), ten seeds a corner: stage-2 operating points of every cap of eight banks and one 45 ns transient of the samplers, clocks, recombiner and driver | path_gain, path_offset, cap_offset, cap_gain, skew |
| bank_rw | `bank.toml`: the drawn bank writes eight levels on both sides and reads them back at code 8 through its load into a stage-3 input | read_error |

The measurements (delay by cross-correlation, burst error against the
zero-order-held delayed input, tone gains by sine fit, flatness and power) are
in the Python package `tillertap`, with tests in `tests/`.

## 6. Run times

The run times below are the wall times of each ngspice run in the whole
`.ci/run` of commit a3f60a5 on 8 cores, where signoff runs eight
simulations at once and each takes one thread, so each is close to its CPU
time on a loaded machine.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| tap, 380 ns, extracted bank | 1222 s | 1190 s | 1264 s |
| hold, 220 ns, extracted bank | 743 s | 705 s | 712 s |
| band, 135 ns, extracted bank | 484 s | 491 s | 504 s |
| frontend, 100 ns | 424 s | 351 s | 374 s |
| startup, 2.5 µs | 160 s | 154 s | 156 s |
| startup under its planted fault | about 160 s each | | |
| backend, 100 ns | 134 s | 134 s | 134 s |
| mismatch, ten samples | 520 s (52 s a sample) | 526 s | 509 s |
| stability | 9 s | 9 s | 10 s |
| load_offset, ten samples | 60 s | | |
| bank_rw, `bank.toml` | 24 s | 27 s | 25 s |

The whole `.ci/run`, from a clean clone with an empty HOME, took 27.9 minutes
of wall time and 185 minutes of CPU time (10,982 s user and 111 s system).
A later run of the same circuit and benches (commit 49be6a2, which changed
only the Python deck helpers) gave the same figures in 21.7 minutes of wall
time and 149 minutes of CPU time, its tap runs taking 904 to 972 s. The CPU
time thus moves by a fifth with the load on the machine, and the 150
CPU-minutes aimed at is not held with margin, which stands on
`signoff/pending`. The whole-circuit runs take 3.2 s of CPU per
simulated nanosecond under that load, and the extracted bank adds about
17 % to them (a 60 ns tap run at tt, three runs sharing the 8 cores, took
176 s with the extracted bank and 151 s with its schematic). With looser
ngspice tolerances (reltol 2e-3 or 3e-3) the same run took 178 to 183 s,
and with vntol 10 µV and abstol 10 pA 230 s, with seven runs sharing the
cores, so no gain was shown. The hold and band runs were shortened
from 390 and 355 ns to 220 and 135 ns by fitting the same samples at both
codes and by fitting the band tones jointly with their hold images.

## 7. Documents

- `doc/design_review.rst`: the reviews of the plan, of the first circuit and of the change to the stage levels, each finding with its fix and covering bench.
- `doc/notes/`: one note per design failure met, with cause and fix, and the bank's floorplan (`bank-layout.rst`).
- `doc/bank_layout.png`: the drawn bank, made by `make layout-png` (`layout/plot.py`).
