* ------------------------------------------------------------------
* recombiner.spice: stage-3 dynamic CS pairs on shared loads
* ------------------------------------------------------------------
.subckt recombiner
+ inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7
+ inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ e3b_0 e3b_1 e3b_2 e3b_3 e3b_4 e3b_5 e3b_6 e3b_7
+ outp outn vm vbn vdd vss

* shared loads, gain R_L / (R_S + 1/gm) of about 1.4
XLP   vdd  outp            sky130_fd_pr__res_generic_po w=2 l=52
XLN   vdd  outn            sky130_fd_pr__res_generic_po w=2 l=52

* summing node wire load estimate
CWP   outp vss 50f
CWN   outn vss 50f

* Each path is a degenerated lvt pair with a 200 uA tail. The sinks are
* short, so their gates do not load vbn: at L = 2 they held its start-up
* to 0.5 us. While e3_x is
* low the tail is steered into a dummy device held at vm, so the sink's
* drain stays at its working level and the handover does not recharge
* it. Output polarity is inverted.

* path 0
XAP0 outn inp0 sp0 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XAN0 outp inn0 sn0 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XRP0 sp0 t0        sky130_fd_pr__res_generic_po w=1 l=8
XRN0 sn0 t0        sky130_fd_pr__res_generic_po w=1 l=8
XS0  t0  e3_0 k0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD0  d0   e3b_0 k0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM0  vdd  vm  d0  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=92 ps=104
XK0  k0  vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* path 1
XAP1 outn inp1 sp1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XAN1 outp inn1 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XRP1 sp1 t1        sky130_fd_pr__res_generic_po w=1 l=8
XRN1 sn1 t1        sky130_fd_pr__res_generic_po w=1 l=8
XS1  t1  e3_1 k1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD1  d1   e3b_1 k1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1  vdd  vm  d1  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=92 ps=104
XK1  k1  vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* path 2
XAP2 outn inp2 sp2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XAN2 outp inn2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XRP2 sp2 t2        sky130_fd_pr__res_generic_po w=1 l=8
XRN2 sn2 t2        sky130_fd_pr__res_generic_po w=1 l=8
XS2  t2  e3_2 k2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD2  d2   e3b_2 k2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2  vdd  vm  d2  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=92 ps=104
XK2  k2  vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* path 3
XAP3 outn inp3 sp3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XAN3 outp inn3 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XRP3 sp3 t3        sky130_fd_pr__res_generic_po w=1 l=8
XRN3 sn3 t3        sky130_fd_pr__res_generic_po w=1 l=8
XS3  t3  e3_3 k3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD3  d3   e3b_3 k3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3  vdd  vm  d3  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=92 ps=104
XK3  k3  vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* path 4
XAP4 outn inp4 sp4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XAN4 outp inn4 sn4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XRP4 sp4 t4        sky130_fd_pr__res_generic_po w=1 l=8
XRN4 sn4 t4        sky130_fd_pr__res_generic_po w=1 l=8
XS4  t4  e3_4 k4 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD4  d4   e3b_4 k4 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4  vdd  vm  d4  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=92 ps=104
XK4  k4  vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* path 5
XAP5 outn inp5 sp5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XAN5 outp inn5 sn5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XRP5 sp5 t5        sky130_fd_pr__res_generic_po w=1 l=8
XRN5 sn5 t5        sky130_fd_pr__res_generic_po w=1 l=8
XS5  t5  e3_5 k5 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD5  d5   e3b_5 k5 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5  vdd  vm  d5  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=92 ps=104
XK5  k5  vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* path 6
XAP6 outn inp6 sp6 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XAN6 outp inn6 sn6 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XRP6 sp6 t6        sky130_fd_pr__res_generic_po w=1 l=8
XRN6 sn6 t6        sky130_fd_pr__res_generic_po w=1 l=8
XS6  t6  e3_6 k6 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD6  d6   e3b_6 k6 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6  vdd  vm  d6  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=92 ps=104
XK6  k6  vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* path 7
XAP7 outn inp7 sp7 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XAN7 outp inn7 sn7 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=46 ps=58
XRP7 sp7 t7        sky130_fd_pr__res_generic_po w=1 l=8
XRN7 sn7 t7        sky130_fd_pr__res_generic_po w=1 l=8
XS7  t7  e3_7 k7 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD7  d7   e3b_7 k7 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7  vdd  vm  d7  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=92 ps=104
XK7  k7  vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

.ends recombiner
