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
            follower        inverter that inverters on one  each half       1 pF ∥ 2 kΩ
                            rests at V_M  self-biased load  auto-zeroed     per side
                                                            in WW_x
 ph[7:0] ─▶ clocks: sampling clocks, E3 latches, WW/WR latches
 sequencer (rtl/sequencer.sv) ─▶ selw[63:0], selr[63:0] ─▶ bank_drive ×8: pi = selw ∧ WW, po = selr ∧ WR
 ibias ─▶ bias: vbn, vbp            vref: replica of the stage-2 inverter, gives V_M
```

Each stage has a level of its own. Stage 1 is a stage-2 inverter at 4.5
times its width, split at the output so that its PMOS and header form the
load, and its output rests at V_M at every corner. Its current is 4.5 times
the vref replica's. The stage-2 inverter is an lvt NMOS of 12/0.75 and a
stack of two 32/0.15 PMOS, with its footer and header on the output side.
The read node of each path reaches its stage-3 pair through a series cap.
While WW_x holds the path's caps off the read node, the shared load rests at
its own trip point and each pair half is closed gate to drain on its own
100 µA PMOS source, so the cap stores the load's trip point and the half's
own gate level for that current. The pair's VT and source resistors then
leave neither offset nor gain difference between the paths.

The input buffer's pull-ups sit in isolated p-wells with the body on the
source, so their gate bias keeps its margin from vdd at 1.62 V. Their
p-well junctions are simulated as fixed 80 fF estimates, because the kit's
diode model stopped the transient at some corners. The driver's CMFB
reference is the VGS of an NMOS diode on a copy of ibias, which holds the
output common mode within 0.8 to 1.0 V at the crossed corners as well.

The stage-2 bank of one path is drawn (`layout/bank.py`, `make layout`) and
its extracted netlist is simulated in every whole-circuit run. The cell is
202.8 µm by 27.2 µm, with each write switch and inverter under its own MIM
and the two sides mirrored about the array's axis.

![drawn stage-2 bank of one path](doc/bank_layout.png)

## 2. Results

### 2.1 Rows of the specification

The figures below come from one whole run of `.ci/run` on a clean clone of
commit 2b57680 (`signoff run` of `signoff/bank.toml` and
`signoff/tiller_tap.toml`) on this kind of machine with 8 cores. Every block
is simulated from its schematic with estimated wire loads, except the
stage-2 bank, whose drawn layout is extracted (capacitance only) and
simulated in all eight paths. No figure of the model exists yet. Corners are
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot
(1.98 V, 105 C, res and cap low). Noise is taken at 105 C at each corner's
process and supply.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, burst error (dB) | ≤ -20 | -32.9 | | | met |
| function, burst error (dB) | ≤ -20 | -32.9 | -32.1 | -32.2 | met |
| delay error (ps) | ≤ 50 | 7.1 | 11.8 | 4.3 | met |
| hold, code 8 less code 1 (dB) | ±0.5 | +0.003 | +0.050 | -0.005 | met |
| band flatness (dB) | ≤ 2.5 | 1.45 | 1.28 | 1.52 | met |
| noise at 105 C, estimate (mV rms) | ≤ 1.0 | 0.363 | 0.304 | 0.415 | met |
| power (mW) | ≤ 50 | 47.4 | | | met |
| startup settling (ns) | ≤ 1000 | 692 | 668 | 616 | met |
| stability, worst phase margin (deg) | ≥ 45 | 89.3 | 94.4 | 91.1 | met |
| sequencer failures, unknown outputs | 0, 0 | 0, 0 | | | met (Icarus) |
| sfdr, offset_tones, model_gain | | | | | not built (model) |
| setup_slack, hold_slack, route | | | | | not built (flow) |

At tt the tap delays codes 8, 4 and 1 by 161.960, 81.950 and 21.949 ns, a
latency L of 1.953 ns, with a gain of +4.5 dB at f0 (+7.6 dB at ss_cold and
+0.6 dB at ff_hot). Power at tt is 47.4 mW, of which stage 1 takes the
largest share; at ff_hot the hold bench reads 109 mW, where no limit applies.
The output against the held input, delayed by 20 ns × code + L, is
plotted below (`doc/tap_tt.png`, made by `python3 -m tillertap.plots` from
the tap record at tt of that run).

![tap output at codes 4, 8 and 1](doc/tap_tt.png)

### 2.2 Design review rows

The same run holds the project's own rows for the design review, on the
schematic with the extracted bank. The drawn bank's own configuration
(`signoff/bank.toml`, layout extracted) passes with zero DRC errors in
KLayout's deck and Magic's full rules, an LVS match, its read-back row at
tt, ss_cold and ff_hot, and its layout fault caught. The cell is 202.8 µm by
27.2 µm.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gate_margin, input buffer (V) | ≥ 0.15 | 0.359 | 0.313 | 0.374 | met |
| stage1_level, against V_M (V) | ±0.15 | +0.008 | +0.032 | +0.007 | met |
| track_tau (ps) | ≤ 150 | 97.3 | 77.8 | 124.4 | met |
| write_residue (%) | ≤ 0.1 | 0.0001 | 0.068 | 0.0002 | met |
| slot_error, stage 3 (%) | ≤ 1 | 0.53 | 0.79 | 0.33 | met |
| out_cm (V) | 0.8 to 1.0 | 0.896 | 0.891 | 0.907 | met |
| load_offset after auto-zero, sigma of 10 seeds (mV) | ≤ 0.4 | 0.064 | | | met |

### 2.3 Mismatch

The mismatch bench of the same run gives the sigma over ten fixed seeds at
each corner, on the schematic with the extracted bank. Each figure is one
path's or one cap's deviation from the mean of its eight in a sample, scaled
by √(8/7).

| Row | Budget | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| path_gain (%) | ≤ 0.7 | 0.52 | 1.15 | 0.47 | missed at ss_cold |
| path_offset, at the input (mV) | ≤ 1.0 | 1.27 | 1.08 | 1.30 | missed |
| cap_offset, at the input (mV) | ≤ 2.0 | 1.30 | 0.95 | 1.45 | met |
| cap_gain (%) | ≤ 1.5 | 0.25 | 1.20 | 0.11 | met |
| skew (ps) | ≤ 10 | 2.48 | 5.06 | 1.62 | met |

The stage-3 pair is inside the auto-zero, the stage-2 family and stage 1
were enlarged (stage-2 NMOS 9 µm², PMOS stack 9.6 µm²), and the stage-3
reset sources are 160/4, which brought the path offset from 6.0 mV to 1.1
to 1.3 mV and met the cap rows. Stage 1 now sets what is left: path 0's
stage-1 offset alone has a sigma of 1.07 to 1.25 mV over the same seeds,
and more of its area or current meets the hold-node time constant and the
power limit. The three attempts and their figures are in
`doc/notes/path-mismatch-attempts.rst`, and both rows stand on
`signoff/pending`.

### 2.4 Stage currents and gains

The front-end and back-end benches of the same run print each stage's
current and small-signal gain at f0.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| V_M (V) | 0.791 | 0.621 | 1.005 |
| input buffer current (mA) | 1.89 | 1.81 | 1.92 |
| stage-1 current per side, holding (µA) | 864 | 84 | 2201 |
| stage-2 inverter current (µA) | 196 | 19 | 501 |
| stage-3 tail current (µA) | 230 | 223 | 226 |
| driver current (mA) | 2.55 | 2.28 | 2.85 |
| input buffer gain (dB) | +4.34 | +4.38 | +4.33 |
| stage-1 gain (dB) | -1.13 | +0.77 | -2.74 |
| stage-2 gain (dB) | -0.36 | -2.21 | -0.91 |
| coupling cap (dB) | -0.91 | -0.79 | -1.04 |
| coupling, stage 3 and driver (dB) | +1.33 | +2.84 | -0.45 |

The gains differ from the plan's table (input buffer -1 dB, stages 1 and 2
at 0 dB, stage 3 with the driver +2 dB), and the tap gain spans +0.6 to
+7.3 dB over the corners against the plan's 0 ± 3 dB. The noise estimate
refers every term through these measured gains. The gain table stays on
`signoff/pending`.

### 2.5 Crossed corners

The block benches were run outside CI at the crossings of process, supply,
temperature and passives that the specification's ranges allow, on the
schematic with the extracted bank (`make crossed`, which runs
`tests/cases/crossed.toml`, on commit 7e855e9, with the stage-3 reset
sources at 160/4 and the front-end bench with one bank). The table gives each figure against the limit
of its project row. A figure outside its limit is marked with an asterisk
and stands on `signoff/pending`.

| Crossing | V_M (V) | gate_margin (V) | stage1_level (V) | track_tau (ps) | write_residue (%) | slot_error (%) | out_cm (V) | startup (ns) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| limit | | ≥ 0.15 | ±0.15 | ≤ 150 | ≤ 0.1 | ≤ 1 | 0.8 to 1.0 | ≤ 1000 | ≥ 45 |
| fs, -40 C, 1.62 V | 0.678 | 0.234 | +0.021 | 100.4 | 0.003 | 0.56 | 0.902 | 536 | 92.5 |
| sf, -40 C, 1.62 V | 0.566 | 0.414 | +0.024 | 54.1 | 0.005 | 0.18 | 0.844 | 657 | 93.7 |
| fs, 105 C, 1.98 V | 1.023 | 0.296 | +0.011 | 170.8 * | 0.004 | 0.92 | 0.946 | 737 | 91.2 |
| sf, 105 C, 1.98 V | 0.920 | 0.465 | +0.006 | 107.6 | 0.0002 | 0.47 | 0.892 | 780 | 89.7 |
| ff, 105 C, 1.62 V | 0.795 | 0.233 | +0.020 | 186.1 * | 0.027 | 0.09 | 0.882 | 797 | 92.7 |
| ss, -40 C, 1.98 V | 0.804 | 0.471 | +0.006 | 56.2 | 0.00002 | 1.36 * | 0.910 | 519 | 87.7 |
| ss, -40 C, 1.62 V, res and cap low | 0.607 | 0.313 | +0.033 | 69.1 | 0.040 | 0.53 | 0.890 | 448 | 96.5 |
| ff, 105 C, 1.98 V, res and cap high | 1.004 | 0.374 | +0.008 | 139.1 | 0.0003 | 0.64 | 0.904 | 1030 * | 91.3 |

Before the changes to stage 3, the driver and the input buffer, the slot
error missed at six crossings (up to 4.47 %), the output common mode at four
(0.662 to 1.034 V) and the gate margin at three (0.123 to 0.146 V). After
them, the slot error misses only at ss, -40 C, 1.98 V, and start-up at ff,
105 C, 1.98 V with res and cap high comes in 30 ns late. The sampling
network's time constant now misses at the two hot crossings with a fast
NMOS (171 and 186 ps against 150 ps), because the enlarged stage-1 NMOS
loads the hold node; the track then still settles to within 10^-5 in its
2.35 ns. V_M is the front-end bench's. The larger reset sources and the
start-up bench's 2 ns steps moved the start-up times at the crossings by up
to 66 ns either way, and left the miss at ff, 105 C, 1.98 V as it was.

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
| tap | f0 bursts in a 30 ns raised-cosine envelope, sent at 20, 74 and 147 ns and read at codes 4, 8 and 1, in one 284 ns run | function_tt, function, delay |
| hold | f0 tone at code 1 then code 8, 200 ns; the two fit windows of one frame read the same samples; supply power over that frame | hold, power |
| band | tones at 21.875, 71.875 and 121.875 MHz at code 1, 115 ns, fitted jointly with their hold images over 32 slots | band |
| noise | command bench (`tillertap/noise.py`): .noise of each block in its active state, the sampled noise of three transfers and of the stage-3 reset loop, at 105 C; an estimate, since ngspice has no periodic noise analysis | noise |
| startup | supply ramp 0 to vdd in 100 ns, clocks stopped, selects low, 2.5 µs in steps of up to 2 ns | startup |
| stability | loop gain by Tian's method of the CMFB loop, vref and a stage-2 load, with their real loads | stability |
| sequencer | command bench: the cocotb bench on Icarus (`tests/sequencer`) | sequencer, sequencer_reset |
| frontend | input buffer and the samplers of all eight paths with the real clocks, path 0 with its bank and drive, the others with the bank's input load | project rows for review items R1, R2, R9 |
| backend | recombiner and driver with the real clocks, read steps timed as a bank's, stage currents and gains | project rows for review items R6, R8 |
| load_offset | one bank and its stage-3 inputs with mismatch, ten seeds at tt: the load offset left at the stage-3 gates after the auto-zero | load_offset (R11) |
| mismatch | command bench (`tillertap/mismatch.py`), ten seeds a corner: stage-2 operating points of every cap of eight banks and one 62.5 ns transient of the samplers, clocks, recombiner and driver, stage 1 sampled after a lead-in frame | path_gain, path_offset, cap_offset, cap_gain, skew |
| bank_rw | `bank.toml`: the drawn bank writes eight levels on both sides and reads them back at code 8 through its load into a stage-3 input | read_error |

The measurements (delay by cross-correlation, burst error against the
zero-order-held delayed input, tone gains by sine fit, flatness and power) are
in the Python package `tillertap`, with tests in `tests/`.

## 6. Run times

The run times below are the wall times of each ngspice run in the whole
`.ci/run` of commit 2b57680 on 8 cores, where signoff runs six simulations
at once (`make signoff` sets `-j`) and each takes one thread, so each is
close to its CPU time on a loaded machine.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| tap, 284 ns, extracted bank | 1130 s | 1192 s | 1024 s |
| hold, 200 ns, extracted bank | 819 s | 947 s | 743 s |
| band, 115 ns, extracted bank | 561 s | 625 s | 454 s |
| frontend, 100 ns, one bank | 105 s | 106 s | 107 s |
| startup, 2.5 µs | 146 s | 150 s | 129 s |
| backend, 100 ns | 157 s | 175 s | 156 s |
| mismatch, ten samples | 77 CPU-s a sample on average over the thirty | | |
| stability | 21 s | 23 s | 17 s |
| load_offset, ten samples | about 11 s a sample | | |

The whole `.ci/run`, from a clean clone with an empty HOME, took 36.6
minutes of wall time and 198.9 minutes of CPU time (11,785 s user and 147 s
system), against 150 CPU-minutes aimed at and 45 minutes of wall time at
most. A second whole run, of commit 02b503e (the same circuit and benches),
gave the same figures in 35.3 minutes and 191.6 CPU-minutes. The run before
these benches were shortened took 44.6 minutes and
307 CPU-minutes with eight simulations at once. Each whole-circuit run costs
about 3.8 CPU-s a simulated nanosecond with the extracted bank in all eight
paths, plus about 100 s to read the netlist and find the operating point
(note "Step control of the whole-circuit benches"). The CPU time and the
mismatch bench's 77 CPU-s a sample, against the minute aimed at, stand on
`signoff/pending`.

## 7. Documents

- `doc/design_review.rst`: the reviews of the plan, of the first circuit and of the change to the stage levels, each finding with its fix and covering bench.
- `doc/notes/`: one note per design failure met, with cause and fix, and the bank's floorplan (`bank-layout.rst`).
- `doc/bank_layout.png`: the drawn bank, made by `make layout-png` (`layout/plot.py`).
