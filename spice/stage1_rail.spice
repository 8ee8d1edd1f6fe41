* ------------------------------------------------------------------
* stage1_rail.spice: shunt-regulated rail of the stage-1 loads
* ------------------------------------------------------------------
.subckt stage1_rail vh replica sense vcm vdd vss

* vh is fed by a PMOS source about 1.3 times what the sixteen loads
* draw, and a PMOS shunt from vh to vss returns the rest. A replica half
* (input device on vcm, diode load from vh) gives vh less one load VGS at
* the stage-1 current. A stage-2 inverter compares that level with its own
* trip point, which is V_M, and drives the shunt's gate. The shunt is a
* source follower from that gate, so the loop holds one inversion and vh
* stays a low-impedance node (1/gm of the shunt) above the loop's band.
* A series PMOS pass would need an amplifier with vm at its input, and at
* ss_cold (V_M 0.62 V, lvt VT near 0.6 V) an NMOS pair there has no room
* for its tail.
* The top joins replica to sense, and the stability bench opens the loop
* there.

* ------------------------------------------------------------------
* feed
* ------------------------------------------------------------------

* The feed mirrors a quarter of a stage-1 input device on vcm, so it
* follows the loads' current over the corners. L = 0.5 keeps its
* saturation voltage (0.20 V at ss_cold) within the 0.33 V left above vh.
XFN   fd    vcm   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=12  l=1.33 ad=3.48 as=3.48 pd=24.58 ps=24.58
XFD   fd    fd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=8   l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFS   vh    fd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=800 l=0.5 nf=50 ad=116  as=120.6 pd=814.5 ps=847.1

* ------------------------------------------------------------------
* replica half, 1/8 of a stage-1 side
* ------------------------------------------------------------------
XRA   replica vcm vss  vss     sky130_fd_pr__nfet_01v8_lvt w=6   l=1.33 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRL   vh    vh    replica replica sky130_fd_pr__nfet_01v8_lvt w=9   l=2   ad=2.61 as=2.61 pd=18.58 ps=18.58
CWRL  replica vdd 15f

* ------------------------------------------------------------------
* error amplifier
* ------------------------------------------------------------------

* stage-2 inverter at half width, footer and header included
XEN   en    sense vss   vss   sky130_fd_pr__nfet_01v8_lvt w=6   l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
XEF   drive vdd   en    vss   sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
XEP   em    sense ep    vdd   sky130_fd_pr__pfet_01v8     w=16  l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XEQ   ep    sense vdd   vdd   sky130_fd_pr__pfet_01v8     w=16  l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XEH   drive vss   em    vdd   sky130_fd_pr__pfet_01v8     w=16  l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* dominant pole, 3 pF on the shunt's gate
XCE   drive vss               sky130_fd_pr__cap_mim_m3_1  w=38 l=38

* ------------------------------------------------------------------
* shunt and decoupling
* ------------------------------------------------------------------

* The shunt sits in its own n-well on vh. It is wide (W/L 2400) because
* its 1/gm is the rail's impedance at the slot rate, where each path's
* sampling steps the loads' current by tens of uA.
XSH   vss   drive vh    vh    sky130_fd_pr__pfet_01v8     w=360 l=0.15 nf=24 ad=52.2 as=56.6 pd=367  ps=397.5

* 10 pF
XCH   vh    vss               sky130_fd_pr__cap_mim_m3_1  w=70 l=70

.ends stage1_rail
