* ------------------------------------------------------------------
* sampler.spice: stage-1 track and hold with NMOS buffer
* ------------------------------------------------------------------
.subckt sampler inp inn ck outp outn vh vdd vss load_w=72

* ------------------------------------------------------------------
* track and hold
* ------------------------------------------------------------------

* sampling switches, lvt at L=0.5 for the lowest VT
XSP   inp   ck    hp    vss   sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=34.35 ps=46.4
XSN   inn   ck    hn    vss   sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=34.35 ps=46.4

* half-size dummies on the hold nodes, turned on by ckb just after ck
* falls, take back the channel charge and the clock step that the
* switches leave there
XIK   ckb   ck    vss   vss   sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XIKP  ckb   ck    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XDP   hp    ckb   hp    vss   sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=3 ad=2.9  as=2.9 pd=23.3  ps=23.3
XDN   hn    ckb   hn    vss   sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=3 ad=2.9  as=2.9 pd=23.3  ps=23.3

* hold capacitors, 250 fF
XCP   hp    vss               sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XCN   hn    vss               sky130_fd_pr__cap_mim_m3_1  w=11 l=11

* ------------------------------------------------------------------
* stage-1 buffers
* ------------------------------------------------------------------

* Each side is an lvt common-source device on an lvt diode load from the
* rail vh, both at W/L = 36. The hold node rests where the input buffer's
* replica puts it, at the gate level for which the input device carries
* 160 uA (input_buffer, XRD), so the current is set by ibias and not by
* V_M. The rail (stage1_rail) places the diode's source at V_M.
* The two devices carry one current at one W/L, so the output is the input
* mirrored about vh, with a gain near -1 in weak and strong inversion
* alike. The load sits in its own p-well with its body on its source,
* since a body effect would lower the gain as V_M rises and bend it.
* Output polarity is inverted: hp drives outn.
* W/L 36 rather than 72: at 72 the overdrive was 0.11 V at tt, and each
* path's sampling moved the loads' summed current, and so vh, by enough
* to leave 0.45 % of write residue at ss_cold.
* The stage's offset is the input pair's VT difference plus the loads',
* and the kit gives lvt 5.46 mV um of VT sigma per device (3.36 for
* nfet_01v8, whose higher VT leaves the input buffer's gate no margin at
* ss_cold). Input device 48/1.33: 64 um2 of gate, about 0.96 mV, as much
* as the track time constant allows. Load 72/2: 144 um2, about 0.64 mV.
* The load width is an instance parameter, so that the top cell states it
* path by path.
XAP   outn  hp    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=48  l=1.33 nf=4 ad=6.96  as=10.44 pd=49.16  ps=73.74
XLP   vh    vh    outn  outn  sky130_fd_pr__nfet_01v8_lvt w={load_w} l=2 nf=6 ad={0.145*load_w} as={0.19333*load_w} pd={load_w+1.74} ps={1.3333*load_w+2.32}
XAN   outp  hn    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=48  l=1.33 nf=4 ad=6.96  as=10.44 pd=49.16  ps=73.74
XLN   vh    vh    outp  outp  sky130_fd_pr__nfet_01v8_lvt w={load_w} l=2 nf=6 ad={0.145*load_w} as={0.19333*load_w} pd={load_w+1.74} ps={1.3333*load_w+2.32}

* p-well to deep n-well junctions of the loads, about 19 x 15 um each.
* Fixed estimates, as in the input buffer, since the kit's pw2dn model
* stopped transients there.
CWLP  outn  vdd   100f
CWLN  outp  vdd   100f

.ends sampler
