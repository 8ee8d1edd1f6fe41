* ------------------------------------------------------------------
* recombiner.spice: stage-3 AC-coupled pairs on shared loads
* ------------------------------------------------------------------
.subckt recombiner
+ inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7
+ inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ e3b_0 e3b_1 e3b_2 e3b_3 e3b_4 e3b_5 e3b_6 e3b_7
+ ww0 ww1 ww2 ww3 ww4 ww5 ww6 ww7
+ outp outn vbp vdd vss

* shared loads, gain R_L / (R_S + 1/gm) of about 1.4
XLP   vdd  outp           sky130_fd_pr__res_generic_po w=2 l=52
XLN   vdd  outn           sky130_fd_pr__res_generic_po w=2 l=52

* summing node wire load estimate
CWP   outp vss 50f
CWN   outn vss 50f

* ------------------------------------------------------------------
* gate bias, replica of one pair half
* ------------------------------------------------------------------

* 20 uA from two vbp units into a fifth of a pair half, with five times
* its source resistor and ten times the tail's share, so vb3 is the gate
* level at which each half carries 100 uA. A sink under the pair would
* need 0.2 V more, which the reset switches cannot pass at ss_cold. The
* 50 mV tail resistor stays, because without it the gain followed each
* path's stored common mode and the slots differed by 2 to 4 %.
XBS   vb3  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XBD   vb3  vb3   bs    vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XBR   bs   bt              sky130_fd_pr__res_generic_po w=1  l=40
XBT   bt   vss             sky130_fd_pr__res_generic_po w=1  l=52
* 2 pF holds vb3 while the reset switches close on it
XBC   vb3  vss             sky130_fd_pr__cap_mim_m3_1  w=31 l=31

* ------------------------------------------------------------------
* paths
* ------------------------------------------------------------------

* Each read node reaches its pair through a series cap with its top plate
* on the gate, so the bottom plate's substrate capacitance loads the read
* node rather than the gate. Each gate carries a 15 fF wire estimate.
* While ww_x holds the path's caps off the read node, the gate side is
* reset to vb3 and the cap stores the shared load's trip point, so its
* offset is taken out of every read. The reset switch is driven by ww_x
* itself, which falls two gate delays before wr_x rises.
* 0.6 pF against the gate and switch: -0.7 dB at tt. A larger cap would
* not settle its reset in 12.5 ns at ss_cold, where the load's own output
* resistance is near 2.4 kohm.
* The pair's sources meet at a 250 ohm tail resistor, 50 mV at 200 uA.
* The reset switches pass vb3 (0.82 V at ss_cold) with 0.1 V of
* overdrive there, so they are 16 um wide. At 8 um the reset left 3 % of
* the previous read on the gate at ss_cold.
* Drain currents are steered to the summing nodes while e3_x is high and
* to vdd while it is low, so no source node floats between slots.
* Output polarity is inverted.

* path 0
XCP0  gp0 inp0            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN0  gn0 inn0            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP0 gp0 vss 15f
CWGN0 gn0 vss 15f
XZP0  gp0  ww0  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XZN0  gn0  ww0  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XAP0  dp0  gp0  sp0  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN0  dn0  gn0  sn0  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP0  sp0  t0              sky130_fd_pr__res_generic_po w=1  l=8
XRN0  sn0  t0              sky130_fd_pr__res_generic_po w=1  l=8
XRT0  t0   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP0  outn e3_0  dp0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN0  outp e3_0  dn0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP0  vdd  e3b_0 dp0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN0  vdd  e3b_0 dn0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 1
XCP1  gp1 inp1            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN1  gn1 inn1            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP1 gp1 vss 15f
CWGN1 gn1 vss 15f
XZP1  gp1  ww1  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XZN1  gn1  ww1  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XAP1  dp1  gp1  sp1  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN1  dn1  gn1  sn1  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP1  sp1  t1              sky130_fd_pr__res_generic_po w=1  l=8
XRN1  sn1  t1              sky130_fd_pr__res_generic_po w=1  l=8
XRT1  t1   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP1  outn e3_1  dp1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN1  outp e3_1  dn1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP1  vdd  e3b_1 dp1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN1  vdd  e3b_1 dn1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 2
XCP2  gp2 inp2            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN2  gn2 inn2            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP2 gp2 vss 15f
CWGN2 gn2 vss 15f
XZP2  gp2  ww2  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XZN2  gn2  ww2  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XAP2  dp2  gp2  sp2  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN2  dn2  gn2  sn2  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP2  sp2  t2              sky130_fd_pr__res_generic_po w=1  l=8
XRN2  sn2  t2              sky130_fd_pr__res_generic_po w=1  l=8
XRT2  t2   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP2  outn e3_2  dp2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN2  outp e3_2  dn2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP2  vdd  e3b_2 dp2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN2  vdd  e3b_2 dn2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 3
XCP3  gp3 inp3            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN3  gn3 inn3            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP3 gp3 vss 15f
CWGN3 gn3 vss 15f
XZP3  gp3  ww3  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XZN3  gn3  ww3  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XAP3  dp3  gp3  sp3  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN3  dn3  gn3  sn3  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP3  sp3  t3              sky130_fd_pr__res_generic_po w=1  l=8
XRN3  sn3  t3              sky130_fd_pr__res_generic_po w=1  l=8
XRT3  t3   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP3  outn e3_3  dp3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN3  outp e3_3  dn3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP3  vdd  e3b_3 dp3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN3  vdd  e3b_3 dn3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 4
XCP4  gp4 inp4            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN4  gn4 inn4            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP4 gp4 vss 15f
CWGN4 gn4 vss 15f
XZP4  gp4  ww4  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XZN4  gn4  ww4  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XAP4  dp4  gp4  sp4  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN4  dn4  gn4  sn4  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP4  sp4  t4              sky130_fd_pr__res_generic_po w=1  l=8
XRN4  sn4  t4              sky130_fd_pr__res_generic_po w=1  l=8
XRT4  t4   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP4  outn e3_4  dp4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN4  outp e3_4  dn4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP4  vdd  e3b_4 dp4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN4  vdd  e3b_4 dn4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 5
XCP5  gp5 inp5            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN5  gn5 inn5            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP5 gp5 vss 15f
CWGN5 gn5 vss 15f
XZP5  gp5  ww5  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XZN5  gn5  ww5  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XAP5  dp5  gp5  sp5  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN5  dn5  gn5  sn5  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP5  sp5  t5              sky130_fd_pr__res_generic_po w=1  l=8
XRN5  sn5  t5              sky130_fd_pr__res_generic_po w=1  l=8
XRT5  t5   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP5  outn e3_5  dp5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN5  outp e3_5  dn5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP5  vdd  e3b_5 dp5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN5  vdd  e3b_5 dn5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 6
XCP6  gp6 inp6            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN6  gn6 inn6            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP6 gp6 vss 15f
CWGN6 gn6 vss 15f
XZP6  gp6  ww6  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XZN6  gn6  ww6  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XAP6  dp6  gp6  sp6  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN6  dn6  gn6  sn6  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP6  sp6  t6              sky130_fd_pr__res_generic_po w=1  l=8
XRN6  sn6  t6              sky130_fd_pr__res_generic_po w=1  l=8
XRT6  t6   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP6  outn e3_6  dp6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN6  outp e3_6  dn6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP6  vdd  e3b_6 dp6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN6  vdd  e3b_6 dn6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* path 7
XCP7  gp7 inp7            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN7  gn7 inn7            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP7 gp7 vss 15f
CWGN7 gn7 vss 15f
XZP7  gp7  ww7  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XZN7  gn7  ww7  vb3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XAP7  dp7  gp7  sp7  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN7  dn7  gn7  sn7  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP7  sp7  t7              sky130_fd_pr__res_generic_po w=1  l=8
XRN7  sn7  t7              sky130_fd_pr__res_generic_po w=1  l=8
XRT7  t7   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP7  outn e3_7  dp7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN7  outp e3_7  dn7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP7  vdd  e3b_7 dp7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN7  vdd  e3b_7 dn7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

.ends recombiner
