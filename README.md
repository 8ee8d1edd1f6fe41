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
            push-pull       250 fF, NMOS  in WW_x, dynamic  through 0.6 pF, CMFB, into
            follower,       CS on NMOS    inverters on one  each half       1 pF ∥ 2 kΩ
            held level vcm  diode from vh self-biased load  auto-zeroed     per side
                                                            in WW_x
 ph[7:0] ─▶ clocks: sampling clocks, E3 latches, WW/WR latches
 sequencer (rtl/sequencer.sv) ─▶ selw[63:0], selr[63:0] ─▶ bank_drive ×8: pi = selw ∧ WW, po = selr ∧ WR
 ibias ─▶ bias: vbn, vbp            stage1_rail: shunt regulator of vh, replica at V_M
                                    vref: replica of the stage-2 inverter, gives V_M to the benches
```

Each stage has a level of its own. Each side of stage 1 is an lvt NMOS
common-source device (48/1.33) on an lvt NMOS diode load (72/2) from a
shared rail vh, both at W/L 36, so its gain is close to -1 in weak and
strong inversion alike. The hold nodes rest at the level vcm, which the
input buffer's pull-up replica takes from an NMOS diode of half an input
device carrying the replica's own 80 µA from ibias, so every stage-1
device carries about 160 µA at every corner (148 to 178 µA over the three
corners). One shunt regulator (`spice/stage1_rail.spice`) holds vh so
that a replica half rests at the trip point of a stage-2 inverter, which
is V_M, and so every stage-1 output rests at V_M. The stage-2 inverter is an lvt NMOS of 12/0.75 and a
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
its extracted netlist is simulated in every whole-circuit run, with the
fingers that Magic gives as separate transistors merged into devices with nf
(`tillertap/fingers.py`, `make bank-netlist`; 304 transistors become 106 and
the operating points stay within 1e-8, note "Extracted bank with its fingers
merged"). The cell is
202.8 µm by 27.2 µm, with each write switch and inverter under its own MIM
and the two sides mirrored about the array's axis.

![drawn stage-2 bank of one path](doc/bank_layout.png)

## 2. Results

### 2.1 Rows of the specification

The figures below come from one whole run of `.ci/run` on a clean clone of
commit 7ce1cce (`signoff run` of `signoff/bank.toml` and
`signoff/tiller_tap.toml`) on this kind of machine with 8 cores. Every block
is simulated from its schematic with estimated wire loads, except the
stage-2 bank, whose drawn layout is extracted (capacitance only, fingers
merged) and simulated in all eight paths. The sfdr and offset_tones figures come from
the model, fed by transistor block runs of the same corner and seed, and
model_gain compares the model with a whole-circuit run. Corners are
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot
(1.98 V, 105 C, res and cap low). Noise is taken at 105 C at each corner's
process and supply.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, burst error (dB) | ≤ -20 | -33.8 | | | met |
| function, burst error (dB) | ≤ -20 | -33.8 | -34.4 | -32.6 | met |
| delay error (ps) | ≤ 50 | 3.1 | 3.8 | 1.8 | met |
| hold, code 8 less code 1 (dB) | ±0.5 | -0.001 | +0.028 | -0.007 | met |
| band flatness (dB) | ≤ 2.5 | 1.47 | 1.37 | 1.52 | met |
| noise at 105 C, estimate (mV rms) | ≤ 1.0 | 0.466 | 0.445 | 0.499 | met |
| power (mW) | ≤ 50 | 28.7 | | | met |
| startup settling (ns) | ≤ 1000 | 648 | 687 | 623 | met |
| stability, worst phase margin (deg) | ≥ 45 | 62.4 | 80.7 | 59.2 | met (the stage-1 rail) |
| sequencer failures, unknown outputs | 0, 0 | 0, 0 | | | met (Icarus) |
| sfdr, model, worst of 10 seeds (dBc) | ≥ 36 | 45.47 | 39.83 | 46.81 | met |
| offset_tones, model, worst of 10 seeds (dBc) | ≤ -30 | -33.70 | -33.70 | -33.18 | met |
| model_gain, model less transistors (dB) | ±0.3 | +0.138 | +0.159 | +0.128 | met |
| setup_slack, routed sequencer (ns) | ≥ 0 | +0.160 | | | met (slow and fast cells) |
| hold_slack, routed sequencer (ns) | ≥ 0 | +0.266 | | | met (slow and fast cells) |
| route, detailed-routing violations | 0 | 0 | | | met |
| sfdr_stretch, model (dBc) | ≥ 42 | 45.47 | 39.83 | 46.81 | stretch, missed at ss_cold |
| delay_500 | ≤ 50 | | | | stretch, not built (fast) |

At tt the tap delays codes 8, 4 and 1 by 161.937, 81.933 and 21.931 ns, a
latency L of 1.933 ns, and has a gain of +0.8 dB at f0 at code 8 (+1.6 dB at ss_cold
and -1.0 dB at ff_hot). Power at tt is 28.7 mW; the hold bench reads
17.5 mW at ss_cold and 47.3 mW at ff_hot, where no limit applies (47.4,
14.9 and 109.4 mW with the earlier stage 1, whose current followed the
vref replica's). The output against the held input, delayed by
20 ns × code + L, is plotted below (`doc/tap_tt.png`, made by
`python3 -m tillertap.plots` from the tap record at tt of the same run).

![tap output at codes 4, 8 and 1](doc/tap_tt.png)

The sequencer goes through the stock OpenROAD-flow-scripts flow on
sky130hd by one script (`make flow`, `flow/run.py`), which repairs and
times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) cell
libraries together with a 5 % early and late derate. The routed block is
178 µm square with 1,397 cells (128 flip-flops and 396 tap cells among
them). Its worst setup path is a select output against its budget of one
slot after its own phase.

### 2.2 Design review rows

The same run holds the project's own rows for the design review, on the
schematic with the extracted bank. The drawn bank's own configuration
(`signoff/bank.toml`, layout extracted) passes with zero DRC errors in
KLayout's deck and Magic's full rules, an LVS match, its read-back row at
tt, ss_cold and ff_hot, and its layout fault caught. The cell is 202.8 µm by
27.2 µm.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gate_margin, input buffer (V) | ≥ 0.15 | 0.506 | 0.245 | 0.698 | met |
| stage1_level, against V_M (V) | ±0.15 | -0.001 | -0.004 | -0.017 | met |
| track_tau (ps) | ≤ 150 | 82.1 | 126.0 | 72.8 | met |
| write_residue (%) | ≤ 0.1 | 0.028 | 0.043 | 0.028 | met |
| slot_error, stage 3 (%) | ≤ 1 | 0.53 | 0.79 | 0.33 | met |
| out_cm (V) | 0.8 to 1.0 | 0.896 | 0.891 | 0.907 | met |
| load_offset after auto-zero, sigma of 10 seeds (mV) | ≤ 0.4 | 0.079 | | | met |
| harmonic, third harmonic at full scale (dBc) | ≤ -42 | -48.03 | -45.40 | -50.50 | met |
| harmonic_stretch (dBc) | ≤ -45 | -48.03 | -45.40 | -50.50 | stretch, met |
| sfdr_nominal, model, mismatch off (dBc) | ≥ 36 | 46.77 | | | met |
| startup_typical (ns) | ≤ 1000 | 648 | | | met |

The harmonic bench drives a full-scale 110 MHz tone at code 1 through the
whole tap and gives the third harmonic, folded to 70 MHz, of each stage's
samples as the tap reads them (design review R31). The summing node of
stage 3 now makes most of it at every corner. The figures of the earlier
circuit, from the same bench, are given for comparison (note "Harmonic
bench: tone, window and read instants").

| Third harmonic (dBc) | tt | ss_cold | ff_hot | earlier circuit, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| hold node | -72.3 | -59.0 | -72.7 | -53.3 / -56.1 / -53.8 |
| stage-1 output, end of write window | -65.9 | -57.9 | -66.5 | -56.2 / -44.5 / -54.0 |
| read node, late in E3 | -62.1 | -72.2 | -63.5 | -52.7 / -40.7 / -52.3 |
| summing node | -51.1 | -47.7 | -53.4 | -43.8 / -32.2 / -46.2 |
| output | -48.0 | -45.4 | -50.5 | -41.3 / -31.0 / -44.6 |

The planted faults of `signoff/tiller_tap.toml` were all caught in that
run: the read pointer without its + 1 (sequencer bench), a self-biased
load's input tied to the supply (startup_typical, 2400 ns) and path 3's
stage-1 diode load at half width, which took sfdr_nominal from 46.77 to
22.47 dBc in the patched copy's spurs run at tt.

### 2.3 Mismatch and spurs

The spurs bench of the same run characterises every path and cap of one
mismatch sample as the tap reads it (`tillertap/characterise.py`), at ten
fixed seeds a corner, on the schematic with the extracted bank. Each
figure is the rms over all eight paths, or all 64 caps, of each one's
deviation from the mean of its group in the sample, scaled by √(8/7), and
the row takes the mean over the ten seeds. A pattern that every sample
shares therefore stays in the figure.

| Row | Budget | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| path_gain (%) | ≤ 0.7 | 0.57 | 1.30 | 0.52 | missed at ss_cold |
| path_offset, at the input (mV) | ≤ 1.0 | 1.24 | 1.28 | 1.25 | missed |
| cap_offset, at the input (mV) | ≤ 2.0 | 1.61 | 1.69 | 1.55 | met |
| cap_gain (%) | ≤ 1.5 | 0.30 | 1.23 | 0.14 | met |
| skew (ps) | ≤ 10 | 1.89 | 3.41 | 1.29 | met |

With the input buffer's gain down from +4.3 to +0.4 dB, every offset
after the buffer is divided by less on its way to the input, so the cap
offset at the input rose from 1.18, 0.97 and 1.35 mV in the run of acc9527
to the figures above. The path offset is set by stage 1, whose lvt pair
gives about 1.15 mV alone with the largest devices that the track time
allows (design review R32, note "Stage-1 offset of the lvt input pair").

With mismatch off the agreement bench's characterisation gives a path gain
spread (largest less smallest) of 0.67, 1.18 and 0.90 % and a path offset
spread of 0.15, 0.30 and 0.26 mV at tt, ss_cold and ff_hot (1.69 % and
1.02 mV at ss_cold with the earlier stage 1). The pattern has the same
signs at every corner, as one that the characterisation itself leaves
would (note "Characterisation figures that follow the order of
the levels"). The path offset and the path gain at ss_cold stay on
`signoff/pending` (three attempts in note "Path mismatch attempts").

The model (`tillertap/model.py`) takes each path's sampling instant, gain,
offset and cubic term, each cap's gain and offset, the droop, the kT/C of
the three sampling events, each path's E3 pulse width and centre, and the
input buffer's and driver's f0 gain and cubic term from those runs, and
gives the spectrum of 4096 output slots (1040 cycles of f0) at every code.
SFDR leaves aside the lines at multiples of 6.25 MHz, which the offset
tones row judges. The worst seeds give 45.47, 39.83 and 46.81 dBc at tt,
ss_cold and ff_hot, and 46.77 dBc with mismatch off at tt, so sfdr is met
at every corner; the 42 dBc stretch row is missed at ss_cold, in four of
its ten seeds. A sample of the spurs bench takes 231,
227 and 213 CPU-s on average at tt, ss_cold and ff_hot, against the 90
CPU-s aimed at.

### 2.4 Stage currents and gains

The front-end and back-end benches of the same run printed each stage's
current.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| V_M (V) | 0.791 | 0.621 | 1.005 |
| input buffer current (mA) | 1.85 | 1.82 | 1.84 |
| stage-1 current per side, holding (µA) | 168 | 148 | 178 |
| stage-1 rail headroom, vdd less vh (V) | 0.377 | 0.335 | 0.383 |
| stage-2 inverter current (µA) | 196 | 19 | 500 |
| stage-3 tail current (µA) | 230 | 223 | 226 |
| driver current (mA) | 2.55 | 2.28 | 2.85 |

The agreement bench of the same run gives each block's f0 gain as the tap
reads it, from the spurs characterisation without mismatch at full scale:
stage 2 from a written, held and floating cap read through its inverter
into the load, stage 3 averaged over its whole E3 slot, and the pulse term
the output's zero-order hold with each path's E3 width. Their product sits
within 0.15 dB of the model's gain, because the model also takes the cubic
terms at full scale.

| Block gain at f0 (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| input buffer | +0.36 | +0.39 | +0.31 |
| stage 1 | -0.08 | -0.13 | -0.03 |
| stage 2 | +0.54 | +0.09 | +0.05 |
| stage 3 | -0.73 | +0.17 | -1.62 |
| driver | +1.84 | +2.18 | +1.33 |
| output pulse | -0.84 | -0.85 | -0.84 |
| product | +1.09 | +1.84 | -0.80 |
| model, code 8, full scale | +0.97 | +1.74 | -0.91 |
| whole circuit, code 8, full scale | +0.83 | +1.58 | -1.03 |

The input buffer's pull-down is driven by 7 of its 56 µm, which took its
gain from +4.3 to +0.4 dB. That is still 1.4 dB above the plan's table
(input buffer -1 dB, stages 1 and 2 at 0 dB, stage 3 with the driver
+2 dB), but the whole circuit's code-8 gain with its hold now spans -1.0
to +1.6 dB over the corners, inside the plan's 0 ± 3 dB, and the noise row
keeps half its limit in hand. The model reads the whole circuit's code-8
gain within +0.13 to +0.16 dB at the three corners.

### 2.5 Crossed corners

The block benches were run outside CI at the crossings of process, supply,
temperature and passives that the specification's ranges allow, on the
schematic with the extracted bank (`make crossed`, which runs
`tests/cases/crossed.toml`, on commit d5e5977, the circuit of section 2.1).
The table gives each figure against the limit of its project row. A figure
outside its limit is marked with an asterisk and stands on
`signoff/pending`. The phase margin is the worst of the four loops, which
at every crossing is the stage-1 rail's.

| Crossing | V_M (V) | gate_margin (V) | stage1_level (V) | track_tau (ps) | write_residue (%) | slot_error (%) | out_cm (V) | startup (ns) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| limit | | ≥ 0.15 | ±0.15 | ≤ 150 | ≤ 0.1 | ≤ 1 | 0.8 to 1.0 | ≤ 1000 | ≥ 45 |
| fs, -40 C, 1.62 V | 0.686 | 0.228 | +0.002 | 127.1 | 0.074 | 0.56 | 0.902 | 636 | 73.7 |
| sf, -40 C, 1.62 V | 0.577 | 0.354 | -0.001 | 79.9 | 0.036 | 0.18 | 0.844 | 691 | 79.7 |
| fs, 105 C, 1.98 V | 1.026 | 0.662 | -0.012 | 91.7 | 0.033 | 0.92 | 0.946 | 719 | 61.6 |
| sf, 105 C, 1.98 V | 0.922 | 0.691 | -0.005 | 76.7 | 0.014 | 0.47 | 0.892 | 777 | 57.7 |
| ff, 105 C, 1.62 V | 0.800 | 0.425 | -0.010 | 122.7 | 0.056 | 0.09 | 0.882 | 789 | 74.2 |
| ss, -40 C, 1.98 V | 0.806 | 0.591 | -0.001 | 54.6 | 0.028 | 1.36 * | 0.910 | 637 | 62.6 |
| ss, -40 C, 1.62 V, res and cap low | 0.621 | 0.245 | -0.001 | 114.6 | 0.038 | 0.53 | 0.890 | 645 | 79.8 |
| ff, 105 C, 1.98 V, res and cap high | 1.005 | 0.698 | -0.016 | 80.1 | 0.016 | 0.64 | 0.904 | 1022 * | 60.9 |

With the rebuilt stage 1 the hold nodes rest at the level of the stage-1
replica instead of V_M, so the sampling network's time constant at the two
hot crossings with a fast NMOS fell from 171 and 186 ps to 92 and 123 ps,
and it now meets its row at every crossing. The rail holds every stage-1
output within 16 mV of V_M. The slot error at ss, -40 C, 1.98 V and the
start-up at ff, 105 C, 1.98 V with res and cap high, where the driver's
gates settle last, are as before (1.36 % and 1022 ns against 1030 ns),
because neither stage 3 nor the driver changed.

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
Python module under `$PYTHON_EXE`, Magic and Netgen, OpenROAD and Yosys with
OpenROAD-flow-scripts in `$FLOW_HOME` (for the sequencer's flow), and the `signoff` command
with the SKY130 kit under `$PDK_ROOT`, as installed on this kind of machine. `signoff` is the project's sign-off tool: only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that
failed is on the pending list.

Run the main job, the tap bench at typical, which prints the three delays and
the burst error:

    make tap

Run the tests, the same command that `.ci/run` calls:

    make check

`make check` draws the bank (`make layout`, which writes `build/gds/bank.gds`),
has signoff extract it and merges its fingers (`make bank-netlist`, which
writes `build/extracted/bank_merged.spice`), runs the Python tests and then `signoff run`, whole, on each configuration in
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
| stability | loop gain by Tian's method of the CMFB loop, vref, a stage-2 load and the stage-1 rail loop, with their real loads | stability |
| harmonic | a full-scale 110 MHz tone at code 1, 292.5 ns; the third harmonic, folded to 70 MHz, of the hold nodes, the stage-1 outputs at the end of their write windows, the read nodes and the summing node late in their E3 slots and the output, each fitted over five frames from 192 ns (`tillertap/harmonic.py`) | harmonic, harmonic_stretch (R31) |
| sequencer | command bench: the cocotb bench on Icarus (`tests/sequencer`) | sequencer, sequencer_reset |
| flow | command bench (`make flow`, `flow/run.py`): the stock OpenROAD-flow-scripts flow on sky130hd for `rtl/sequencer.sv`, slow and fast corners with a 5 % derate; route violations and the worst setup and hold slack read from the flow's own reports (`tillertap/flowreport.py`) | route, setup_slack, hold_slack |
| frontend | input buffer and the samplers of all eight paths with the real clocks, path 0 with its bank and drive, the others with the bank's input load | project rows for review items R1, R2, R9 |
| backend | recombiner and driver with the real clocks, read steps timed as a bank's, stage currents and gains | project rows for review items R6, R8 |
| load_offset | one bank and its stage-3 inputs with mismatch, ten seeds at tt: the load offset left at the stage-3 gates after the auto-zero | load_offset (R11) |
| spurs | command bench (`tillertap/spurs.py`, `tillertap/characterise.py`), ten seeds a corner and one run without mismatch at tt: the 64 caps' operating points, one 124 ns transient of the samplers, each path's read path (its cap in use, loads and parasitics), the clocks, recombiner and driver at four levels after a settling frame, and f0 tone runs of the input buffer and driver; the model (`tillertap/model.py`) then gives the spectrum of 4096 output slots at codes 1 to 8 | sfdr, offset_tones, sfdr_stretch, sfdr_nominal, path_gain, path_offset, cap_offset, cap_gain, skew |
| agreement | command bench (`tillertap/agreement.py`): the spurs characterisation without mismatch gives the model's code-8 gain and each block's gain; a 340 ns whole-circuit run at code 8 on an f0 tone gives the transistors' gain over eight frames | model_gain |
| bank_rw | `bank.toml`: the drawn bank writes eight levels on both sides and reads them back at code 8 through its load into a stage-3 input | read_error |

The measurements (delay by cross-correlation, burst error against the
zero-order-held delayed input, tone gains by sine fit, flatness and power),
the characterisation and the behavioural model (`tillertap/model.py`) are
in the Python package `tillertap`, with tests in `tests/`. The model's
tests check each term against its known answer: one path 1 % high gives
images at f0 + k × 50 MHz at -58.1 dBc before the hold, a skew gives an
image in quadrature to the gain image, a cubic term gives its third
harmonic at 95.3125 MHz at k3 A²/4, and droop scales with the code.

## 6. Run times

The whole `.ci/run` of commit 7ce1cce, from a clean clone with an empty
HOME on 8 cores, where signoff runs six simulations at once (`make signoff`
sets `-j`), took 62.4 minutes of wall time and 321.4 minutes of CPU time
(19,123 s user and 160 s system), against the 200 CPU-minutes within which
a two-core machine would finish in CI's 120 minutes. Three block benches of
`make crossed` ran beside it for its first 20 minutes. The whole runs of
acc9527 and e8c5020, before the harmonic and flow benches and the rebuilt
stage 1, took 236.3 and 256.5 CPU-minutes. The commands print their own
CPU time; for the plain decks the table gives each run's time from its run
folder, since every simulation runs on one thread.

| Bench | Runs | CPU time |
|---|---|---|
| spurs, characterisation and model | 31 | 231, 227 and 213 CPU-s a sample on average at tt, ss_cold and ff_hot |
| agreement, characterisation and a 340 ns whole-circuit run | 3 | 1044, 1084 and 976 CPU-s |
| tap, 284 ns, extracted bank | 3 | 740, 817 and 657 s |
| harmonic, 292.5 ns, extracted bank | 3 | 749, 814 and 669 s |
| hold, 200 ns, extracted bank | 3 | 504, 565 and 452 s |
| band, 115 ns, extracted bank | 3 | 425, 483 and 352 s |
| flow, OpenROAD on two threads | 1 | 602 CPU-s |
| frontend, backend, startup, stability | 12 | 20 to 168 s each |
| load_offset | 10 | about 7 s a sample |
| planted faults | 3 | 2, 100 and 229 s |

The harmonic and flow benches added about 47 CPU-minutes. A whole-circuit
run took about two fifths longer than in the run of acc9527 (tap at tt 740
against 537 s); the rebuilt stage 1 accounts for about 6 % of that in a
side-by-side run of one deck under the same load, and the rest follows the
machine's load. The spurs and agreement benches take about 167 of the 321
CPU-minutes, most of it in the 124 ns transient of eight read paths that
every sample runs (notes "Characterisation transient too slow to read with
eight extracted banks" and "Whole CI run over its CPU time"). The CPU time
and the spurs bench's cost stand on `signoff/pending`.

## 7. Documents

- `doc/design_review.rst`: the reviews of the plan, of the first circuit, of the change to the stage levels, of the corners work and of the rebuilt stage 1, each finding with its fix and covering bench.
- `doc/notes/`: one note per design failure met, with cause and fix, and the bank's floorplan (`bank-layout.rst`).
- `doc/bank_layout.png`: the drawn bank, made by `make layout-png` (`layout/plot.py`).
