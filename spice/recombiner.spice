* ------------------------------------------------------------------
* recombiner.spice: stage-3 dynamic CS pairs on shared loads
* ------------------------------------------------------------------
.subckt recombiner
+ inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7
+ inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ e3b_0 e3b_1 e3b_2 e3b_3 e3b_4 e3b_5 e3b_6 e3b_7
+ outp outn vbn vdd vss

* shared loads, gain R_L / (R_S + 1/gm) of about 1.4
XLP   vdd  outp           sky130_fd_pr__res_generic_po w=2 l=52
XLN   vdd  outn           sky130_fd_pr__res_generic_po w=2 l=52

* summing node wire load estimate
CWP   outp vss 50f
CWN   outn vss 50f

* Each path is a degenerated lvt pair on a 200 uA sink that never turns
* off. Its drain currents are steered to the summing nodes while e3_x is
* high and to vdd while it is low, so no source node floats between
* slots. With the tail switched instead, an idle pair went on drawing a
* decaying current from the summing nodes, 8 % of a slot's value at tt.
* Output polarity is inverted.

* path 0
XAP0  dp0  inp0 sp0  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XAN0  dn0  inn0 sn0  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XRP0  sp0  t0              sky130_fd_pr__res_generic_po w=1  l=8
XRN0  sn0  t0              sky130_fd_pr__res_generic_po w=1  l=8
XK0   t0   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=0.5  nf=2 ad=1.45 as=2.9  pd=11.45 ps=22.9
XSP0  outn e3_0  dp0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN0  outp e3_0  dn0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP0  vdd  e3b_0 dp0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN0  vdd  e3b_0 dn0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 1
XAP1  dp1  inp1 sp1  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XAN1  dn1  inn1 sn1  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XRP1  sp1  t1              sky130_fd_pr__res_generic_po w=1  l=8
XRN1  sn1  t1              sky130_fd_pr__res_generic_po w=1  l=8
XK1   t1   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=0.5  nf=2 ad=1.45 as=2.9  pd=11.45 ps=22.9
XSP1  outn e3_1  dp1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN1  outp e3_1  dn1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP1  vdd  e3b_1 dp1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN1  vdd  e3b_1 dn1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 2
XAP2  dp2  inp2 sp2  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XAN2  dn2  inn2 sn2  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XRP2  sp2  t2              sky130_fd_pr__res_generic_po w=1  l=8
XRN2  sn2  t2              sky130_fd_pr__res_generic_po w=1  l=8
XK2   t2   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=0.5  nf=2 ad=1.45 as=2.9  pd=11.45 ps=22.9
XSP2  outn e3_2  dp2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN2  outp e3_2  dn2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP2  vdd  e3b_2 dp2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN2  vdd  e3b_2 dn2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 3
XAP3  dp3  inp3 sp3  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XAN3  dn3  inn3 sn3  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XRP3  sp3  t3              sky130_fd_pr__res_generic_po w=1  l=8
XRN3  sn3  t3              sky130_fd_pr__res_generic_po w=1  l=8
XK3   t3   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=0.5  nf=2 ad=1.45 as=2.9  pd=11.45 ps=22.9
XSP3  outn e3_3  dp3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN3  outp e3_3  dn3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP3  vdd  e3b_3 dp3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN3  vdd  e3b_3 dn3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 4
XAP4  dp4  inp4 sp4  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XAN4  dn4  inn4 sn4  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XRP4  sp4  t4              sky130_fd_pr__res_generic_po w=1  l=8
XRN4  sn4  t4              sky130_fd_pr__res_generic_po w=1  l=8
XK4   t4   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=0.5  nf=2 ad=1.45 as=2.9  pd=11.45 ps=22.9
XSP4  outn e3_4  dp4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN4  outp e3_4  dn4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP4  vdd  e3b_4 dp4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN4  vdd  e3b_4 dn4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 5
XAP5  dp5  inp5 sp5  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XAN5  dn5  inn5 sn5  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XRP5  sp5  t5              sky130_fd_pr__res_generic_po w=1  l=8
XRN5  sn5  t5              sky130_fd_pr__res_generic_po w=1  l=8
XK5   t5   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=0.5  nf=2 ad=1.45 as=2.9  pd=11.45 ps=22.9
XSP5  outn e3_5  dp5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN5  outp e3_5  dn5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP5  vdd  e3b_5 dp5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN5  vdd  e3b_5 dn5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 6
XAP6  dp6  inp6 sp6  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XAN6  dn6  inn6 sn6  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XRP6  sp6  t6              sky130_fd_pr__res_generic_po w=1  l=8
XRN6  sn6  t6              sky130_fd_pr__res_generic_po w=1  l=8
XK6   t6   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=0.5  nf=2 ad=1.45 as=2.9  pd=11.45 ps=22.9
XSP6  outn e3_6  dp6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN6  outp e3_6  dn6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP6  vdd  e3b_6 dp6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN6  vdd  e3b_6 dn6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 7
XAP7  dp7  inp7 sp7  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XAN7  dn7  inn7 sn7  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5  nf=4 ad=5.8  as=7.25 pd=46    ps=58
XRP7  sp7  t7              sky130_fd_pr__res_generic_po w=1  l=8
XRN7  sn7  t7              sky130_fd_pr__res_generic_po w=1  l=8
XK7   t7   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=0.5  nf=2 ad=1.45 as=2.9  pd=11.45 ps=22.9
XSP7  outn e3_7  dp7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN7  outp e3_7  dn7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP7  vdd  e3b_7 dp7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN7  vdd  e3b_7 dn7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

.ends recombiner
