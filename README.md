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
            AC-coupled      stage 1:      stage 2: 8 caps   stage 3: 8      CS push-pull,
            all-NMOS        lvt switch,   per side, write   degenerated     AC-coupled,
            push-pull       250 fF, NMOS  in WW_x, dynamic  pairs, one per  CMFB, into
            follower        CS on diode   inverters on one  slot, shared    1 pF ∥ 2 kΩ
                            load          self-biased load  poly loads      per side
 ph[7:0] ─▶ clocks: sampling clocks, E3 latches, WW/WR latches
 sequencer (rtl/sequencer.sv) ─▶ selw[63:0], selr[63:0] ─▶ bank_drive ×8: pi = selw ∧ WW, po = selr ∧ WR
 ibias ─▶ bias: vbn, vbp            vref: replica of the stage-2 inverter, gives V_M
```

## 2. Results

The figures below come from one whole run of `signoff run
signoff/tiller_tap.toml` (the run that `.ci/run` makes), on the schematic with
estimated wire loads, since no block is drawn yet. No figure of the model or
of an extracted layout exists yet. Corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 105 C); noise is taken at 105 C at each
corner's process and supply.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, burst error (dB) | ≤ -20 | -29.0 | | | met |
| function, burst error (dB) | ≤ -20 | -29.0 | -13.4 | -27.4 | missed at ss_cold |
| delay error (ps) | ≤ 50 | 24.6 | 139.6 | 29.6 | missed at ss_cold |
| hold, code 8 less code 1 (dB) | ±0.5 | 0.003 | 0.077 | -0.010 | met |
| band flatness (dB) | ≤ 2.5 | 1.48 | 1.48 | 1.54 | met |
| noise at 105 C, estimate (mV rms) | ≤ 1.0 | 0.358 | 0.373 | 0.388 | met |
| power (mW) | ≤ 50 | 19.3 | | | met |
| startup settling (ns) | ≤ 1000 | 569 | 792 | 481 | met |
| stability, worst phase margin (deg) | ≥ 45 | 99.4 | 98.0 | 103.9 | met |
| sequencer failures, unknown outputs | 0, 0 | 0, 0 | | | met (Icarus) |
| sfdr, offset_tones, model_gain | | | | | not built (model) |
| setup_slack, hold_slack, route | | | | | not built (flow) |

The same run holds the project's own rows for the design review, on the
schematic.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gate_margin, input buffer (V) | ≥ 0.15 | 0.207 | 0.202 | 0.201 | met |
| stage1_level, against V_M (V) | ±0.15 | +0.123 | +0.295 | -0.087 | missed at ss_cold |
| track_tau (ps) | ≤ 150 | 74.6 | 61.2 | 90.2 | met |
| write_residue (%) | ≤ 0.1 | 0.027 | 54.0 | 0.007 | missed at ss_cold |
| slot_error, stage 3 (%) | ≤ 1 | 0.43 | 0.90 | 0.38 | met |
| out_cm (V) | 0.8 to 1.0 | 0.850 | 0.811 | 0.876 | met |
| load_offset, sigma of 10 seeds (mV) | ≤ 0.4 | 3.60 | | | missed |

At tt the tap has a latency L of 1.89 ns and a gain of +1.2 dB at f0. Its
output against the held input, delayed by 20 ns × code + L, is plotted below
(`doc/tap_tt.png`, made by `python3 -m tillertap.plots` from the tap record
at tt of that run).

![tap output at codes 8, 4 and 1](doc/tap_tt.png)

The ss_cold misses share one cause, described in
`doc/notes/ss-cold-stage3-headroom.rst` and
`doc/notes/bench-stage1-level.rst`: the trip-point-biased stages lose their
current and headroom at 1.62 V and -40 C. Corners, mismatch and the drawn bank
are the next steps of the design.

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

The project needs ngspice 45, Icarus Verilog, Python 3.11 with pip, and the
`signoff` command with the SKY130 kit under `$PDK_ROOT`, as installed on this
kind of machine. `signoff` is the project's sign-off tool: only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that
failed is on the pending list.

Run the main job, the tap bench at typical, which prints the three delays and
the burst error:

    make tap

Run the tests, the same command that `.ci/run` calls:

    make check

`make check` runs the Python tests and then `signoff run`, whole, on each
configuration in `signoff/`.

## 5. Benches

The benches are plain ngspice decks in `benches/` unless noted. Each
whole-circuit deck includes `benches/fixture.inc`, which feeds the phases
through 50 Ω with 50 ps edges, the inputs through 50 Ω per side, runs the
sequencer through `d_cosim` with 300 ps select edges, and loads the outputs
with 1 pF and 2 kΩ per side.

| Bench | What it does | Rows |
|---|---|---|
| tap | f0 bursts in a 30 ns raised-cosine envelope at codes 8, 4 and 1 in one 380 ns run | function_tt, function, delay |
| hold | f0 tone at code 1 then code 8, 390 ns, supply power over whole frames | hold, power |
| band | tones at 21.875, 71.875 and 121.875 MHz at code 1, 355 ns | band |
| noise | command bench (`tillertap/noise.py`): .noise of each block in its active state and the sampled noise of three transfers, at 105 C; an estimate, since ngspice has no periodic noise analysis | noise |
| startup | supply ramp 0 to vdd in 100 ns, clocks stopped, selects low, 2.5 µs | startup |
| stability | loop gain by Tian's method of the CMFB loop, vref and a stage-2 load, with their real loads | stability |
| sequencer | command bench: the cocotb bench on Icarus (`tests/sequencer`) | sequencer, sequencer_reset |
| frontend | input buffer, samplers and banks with the real clocks | project rows for review items R1, R2, R9 |
| backend | recombiner and driver with the real clocks | project rows for review items R6, R8 |

The measurements (delay by cross-correlation, burst error against the
zero-order-held delayed input, tone gains by sine fit, flatness and power) are
in the Python package `tillertap`, with tests in `tests/`.

## 6. Run times

The run times below are the wall times of each ngspice run in the whole
`signoff run` on 8 cores, where every run takes one thread, so each is close to
its CPU time.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| tap, 380 ns | 534 s | 532 s | 560 s |
| hold, 390 ns | 575 s | 549 s | 565 s |
| band, 355 ns | 534 s | 496 s | 459 s |
| frontend, 100 ns | 163 s | 143 s | 147 s |
| startup, 2.5 µs | 64 s | 63 s | 70 s |
| backend, 100 ns | 27 s | 25 s | 26 s |
| stability, noise, load offset | under 10 s each | | |

The whole `signoff run`, with both planted faults, took 17 to 18 minutes of wall time
and 95 to 100 minutes of CPU time on 8 cores, in two runs of the same circuit.

## 7. Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and covering bench.
- `doc/notes/`: one note per design failure met, with cause and fix.
