* ------------------------------------------------------------------
* input_buffer.spice: AC-coupled all-NMOS push-pull follower
* ------------------------------------------------------------------
.subckt input_buffer inp inn outp outn vcm vbp vdd vss

* The pull-ups and their replica sit in isolated p-wells (deep n-well)
* with the body on the source. With the body on the substrate, the pull-up
* gate bias came within 0.15 V of vdd at 1.62 V.

* The pull-down is split: 7 of its 56 um are driven from the opposite
* input and 49 um sit on the replica bias alone. With all 56 um driven the
* gain was +4.3 dB at f0, and every later stage swung 1.6 times further
* than the gain plan has it.

* positive output
* pull-up follows inp, pull-down is driven from inn
XUPP  vdd   gupp  outp  outp  sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=145  ps=169
XDNP  outp  gdnp  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=7   l=0.5        ad=2.03 as=2.03 pd=14.58 ps=14.58
XKNP  outp  vbdn  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=49  l=0.5 nf=7  ad=8.12 as=8.12 pd=58.32 ps=58.32

* negative output
XUPN  vdd   gupn  outn  outn  sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=145  ps=169
XDNN  outn  gdnn  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=7   l=0.5        ad=2.03 as=2.03 pd=14.58 ps=14.58
XKNN  outn  vbdn  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=49  l=0.5 nf=7  ad=8.12 as=8.12 pd=58.32 ps=58.32

* p-well to deep n-well junctions, 17 x 13 um per pull-up at 0.8 V reverse
* The kit's pw2dn diode model stopped the front-end transient at fs, 105 C
* (timestep too small at vm), so the junctions are fixed estimates.
CWUP  outp  vdd   80f
CWUN  outn  vdd   80f

* coupling, 3 pF into 26 kohm with the gate: 1.8 MHz corner, 90 ns
XCUPP inp   gupp              sky130_fd_pr__cap_mim_m3_1  w=38 l=38
XCDNN inp   gdnn              sky130_fd_pr__cap_mim_m3_1  w=38 l=38
XCUPN inn   gupn              sky130_fd_pr__cap_mim_m3_1  w=38 l=38
XCDNP inn   gdnp              sky130_fd_pr__cap_mim_m3_1  w=38 l=38
XRUPP vbup  gupp  vss         sky130_fd_pr__res_high_po   w=0.35 l=24
XRUPN vbup  gupn  vss         sky130_fd_pr__res_high_po   w=0.35 l=24
XRDNP vbdn  gdnp  vss         sky130_fd_pr__res_high_po   w=0.35 l=24
XRDNN vbdn  gdnn  vss         sky130_fd_pr__res_high_po   w=0.35 l=24

* fast settle at power-up
* Diode pairs across the bias resistors conduct only for several hundred
* mV, far above the signal, and take the coupled gates most of the way.
XFUPA vbup  vbup  gupp  vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFUPB gupp  gupp  vbup  vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFUNA vbup  vbup  gupn  vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFUNB gupn  gupn  vbup  vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFDPA vbdn  vbdn  gdnp  vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFDPB gdnp  gdnp  vbdn  vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFDNA vbdn  vbdn  gdnn  vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFDNB gdnn  gdnn  vbdn  vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up replica, 1/10 of the follower, on a replica of stage 1
* The replica's source sits on an lvt diode of half the stage-1 input
* device, which carries the replica's own 80 uA and nothing else. The
* output common mode, and so the held level, is then the gate level at
* which a stage-1 input device carries 160 uA, whatever the corner.
* At 1/40 the replica slewed the coupled gates for 0.5 us at power-up.
XRUP  vbup  vbup  vcm   vcm   sky130_fd_pr__nfet_01v8_lvt w=12  l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* its own p-well, about 5 x 14 um
CWRUP vcm   vdd   30f
XSUP  vbup  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=32  l=1   ad=9.28 as=9.28 pd=64.58 ps=64.58
XRD   vcm   vcm   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=24  l=1.33 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* pull-down replica, 1/10, 80 uA
XRDN  vbdn  vbdn  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.5 ad=1.62 as=1.62 pd=11.78 ps=11.78
XSDN  vbdn  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=32  l=1   ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends input_buffer
