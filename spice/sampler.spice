* ------------------------------------------------------------------
* sampler.spice: stage-1 track and hold with split-inverter buffer
* ------------------------------------------------------------------
.subckt sampler inp inn ck outp outn vdd vss load_w=144

* ------------------------------------------------------------------
* track and hold
* ------------------------------------------------------------------

* sampling switches, lvt at L=0.5 for the lowest VT
XSP   inp   ck    hp    vss   sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=34.35 ps=46.4
XSN   inn   ck    hn    vss   sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=34.35 ps=46.4

* half-size dummies on the hold nodes, turned on by ckb just after ck
* falls, take back the channel charge and the clock step that the
* switches leave there. Without them the held level falls about 80 mV
* below the tracked one at ss_cold, and stage 1, in weak inversion there,
* loses most of its current.
XIK   ckb   ck    vss   vss   sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XIKP  ckb   ck    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XDP   hp    ckb   hp    vss   sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=3 ad=2.9  as=2.9 pd=23.3  ps=23.3
XDN   hn    ckb   hn    vss   sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=3 ad=2.9  as=2.9 pd=23.3  ps=23.3

* hold capacitors, 250 fF
XCP   hp    vss               sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XCN   hn    vss               sky130_fd_pr__cap_mim_m3_1  w=11 l=11

* ------------------------------------------------------------------
* stage-1 split inverters
* ------------------------------------------------------------------

* Each side is a stage-2 inverter at 4.5 times its width, split at the
* output: the NMOS and its footer drive, the PMOS stack and its header are
* a diode load, with both switches on the output side as in the bank. With
* the input at V_M the pair sits where the vref replica does, so the
* output rests at V_M and the current is 4.5 times the replica's trip
* current, set by vref rather than by ibias. Gain is -gm_n/gm_p, near -1
* in weak and strong inversion alike. Output polarity is inverted: hp
* drives outn.
* Four and a half times, because at ss_cold the stage is in weak
* inversion and sinks no more than its own current into the write cap,
* whose inverter gate now adds to it. At four times the write residue at
* ss_cold was 0.100 % (front-end bench, extracted bank), at five times
* 0.068 %, and five times would bring the tap near its 50 mW.
* The diode's VT sets most of the stage's offset, so it is the stage-2
* PMOS stack scaled up (two 144/0.15 in series), not one short device.
* The load width is an instance parameter, so that the top cell states it
* path by path and a bench that places the samplers alone follows it.
XAP   fp    hp    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=54  l=0.75 nf=9  ad=8.7   as=8.7   pd=62.9   ps=62.9
XFP   outn  vdd   fp    vss   sky130_fd_pr__nfet_01v8_lvt w=72  l=0.5  nf=9  ad=11.6  as=11.6  pd=82.9   ps=82.9
XLP   mp    outn  lp    vdd   sky130_fd_pr__pfet_01v8     w={load_w} l=0.15 nf=18 ad={0.145*load_w} as={0.1611*load_w} pd={1.0363*load_w} ps={1.1514*load_w}
XKP   lp    outn  vdd   vdd   sky130_fd_pr__pfet_01v8     w={load_w} l=0.15 nf=18 ad={0.145*load_w} as={0.1611*load_w} pd={1.0363*load_w} ps={1.1514*load_w}
XHP   outn  vss   mp    vdd   sky130_fd_pr__pfet_01v8     w={load_w} l=0.15 nf=18 ad={0.145*load_w} as={0.1611*load_w} pd={1.0363*load_w} ps={1.1514*load_w}
XAN   fn    hn    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=54  l=0.75 nf=9  ad=8.7   as=8.7   pd=62.9   ps=62.9
XFN   outp  vdd   fn    vss   sky130_fd_pr__nfet_01v8_lvt w=72  l=0.5  nf=9  ad=11.6  as=11.6  pd=82.9   ps=82.9
XLN   mn    outp  ln    vdd   sky130_fd_pr__pfet_01v8     w={load_w} l=0.15 nf=18 ad={0.145*load_w} as={0.1611*load_w} pd={1.0363*load_w} ps={1.1514*load_w}
XKN   ln    outp  vdd   vdd   sky130_fd_pr__pfet_01v8     w={load_w} l=0.15 nf=18 ad={0.145*load_w} as={0.1611*load_w} pd={1.0363*load_w} ps={1.1514*load_w}
XHN   outp  vss   mn    vdd   sky130_fd_pr__pfet_01v8     w={load_w} l=0.15 nf=18 ad={0.145*load_w} as={0.1611*load_w} pd={1.0363*load_w} ps={1.1514*load_w}

.ends sampler
