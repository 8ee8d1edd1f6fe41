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

* shared loads, gain R_L / (R_S + 1/gm) of about 1.0 to 1.2
XLP   vdd  outp           sky130_fd_pr__res_generic_po w=2 l=52
XLN   vdd  outn           sky130_fd_pr__res_generic_po w=2 l=52

* summing node wire load estimate
CWP   outp vss 50f
CWN   outn vss 50f

* ------------------------------------------------------------------
* nominal gate level, replica of one pair half
* ------------------------------------------------------------------

* 20 uA from two vbp units into a fifth of a pair half, with five times
* its source resistor and ten times the tail's share, so vb3 is the gate
* level at which a half carries 100 uA. The gates no longer reset to it
* (each half stores its own level, below); vb3 is the level that the
* benches hold a gate at for their operating points and AC runs.
XBS   vb3  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XBD   vb3  vb3   bs    vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XBR   bs   bt              sky130_fd_pr__res_generic_po w=1  l=40
XBT   bt   vss             sky130_fd_pr__res_generic_po w=1  l=52
XBC   vb3  vss             sky130_fd_pr__cap_mim_m3_1  w=10 l=10

* ------------------------------------------------------------------
* reset current, one PMOS source per pair half
* ------------------------------------------------------------------

* 20 uA from two vbp units into an NMOS diode, five times that from a
* PMOS diode the size of one source, so each source gives 100 uA. The
* sources are at the bias diode's density (2.5 uA per square) so vbr
* sits where vbp does (0.24 V at ss_cold), and the NMOS mirror is at
* half the bias mirror's density, so its sink keeps 90 mV over its
* saturation voltage there. A local diode rather than vbp itself keeps
* the sources' gate area (about 90 pF) and the kicks of their drains
* off the shared vbp. Each source is 160/4: 640 um2, about 0.13 % of
* current sigma, which is 0.18 % between the halves and about 0.3 mV at
* the gate. At 80/2 they left 0.54 to 0.60 mV there.
XBQ   bn3  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XBN   bn3  bn3   vss   vss  sky130_fd_pr__nfet_01v8     w=8  l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XBM   vbr  bn3   vss   vss  sky130_fd_pr__nfet_01v8     w=40 l=2    nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XBP   vbr  vbr   vdd   vdd  sky130_fd_pr__pfet_01v8     w=160 l=4   nf=8 ad=23.2 as=29 pd=164.64 ps=205.8

* While a half is not in reset its source is steered to a shared dump,
* an lvt diode carrying the six idle sources, so no source ever leaves
* saturation. Switched off into its own drain instead, each source's
* channel charge kicked vbr by 10 mV a slot, and the stored gate common
* mode then differed by 10 mV between paths (slot error 1.65 % at tt).
* The source switches (XK 32/0.15, XH 16/0.15, lvt) pass the reset
* level of 0.81 V from a 1.62 V gate at ss_cold: at 8/0.15 XK dropped
* 0.64 V there and put its source into triode.
XDM   dump dump  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=126.96 ps=148.12

* ------------------------------------------------------------------
* paths
* ------------------------------------------------------------------

* Each read node reaches its pair through a series cap with its top plate
* on the gate, so the bottom plate's substrate capacitance loads the read
* node rather than the gate. Each gate carries a 15 fF wire estimate.
* 0.6 pF against the gate and switch: -0.7 dB at tt.
*
* Auto-zero of the pair. While ww_x holds the path's caps off the read
* node and the shared load rests at its own trip point, each half's gate
* is closed to its own drain (XZ), and its drain is fed by its own PMOS
* source (XI through XK) and by nothing else. Each half then settles to
* the gate level at which it carries the source's current, and the
* coupling cap stores that level less the load's trip point. After the
* reset, each half carries its source's current whatever its own VT and
* source resistor, so the pair's offset and its current (hence its gain)
* are set by the two sources, which are large and long (W 160, L 4) and
* separate instances.
*
* Drain steering, three states:
*   read  (e3_x high, slot x+1)       drain to the summing node (XS)
*   idle  (e3b_x high, slots x+7, x)   drain to vdd (XD)
*   reset (both low, ww_x and after)   drain to its source (XK)
* e3b_x is high only while wr_x is high and e3_x low (clocks), so it
* stays low through the reset and rises two gate delays after the reset
* switch opens at the fall of ww_x; rs_x, the NOR of e3_x and e3b_x,
* then lets go of the source one gate delay later, and its inverse rb_x
* steers the source to the dump. The gate is thus isolated before its
* drain leaves the reset level. Going into the reset the drain is left
* undriven for about 0.3 ns at ss_cold and falls to about 0.37 V, which
* the reset recovers within 1 ns.
*
* The reset switch closes the gate on the drain, which the loop holds at
* the gate level, so nearly all of its channel and overlap charge lands
* on the gate when it opens. At 16/0.5 it moved the gate common mode by
* -40 mV (a third of the current); at 8/0.15 by about -8 mV. Both halves
* and all paths see the same step, so it is common mode; what is left
* differentially is the step times the halves' transconductance
* mismatch and the switches' own charge mismatch. The reset is a loop
* with the read-side cap and the load, and settles in about 1.5 ns at tt.
*
* The pair's sources meet at a 250 ohm tail resistor, 50 mV at 200 uA.
* The source resistors are 8 squares of 4 um wide poly, so that their
* 12 %um mismatch gives 1.1 % (at 1 um wide, 4.2 %, which set most of
* the path gain mismatch once the current was defined).
* Output polarity is inverted.

* path 0
XCP0  gp0 inp0            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN0  gn0 inn0            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP0 gp0 vss 15f
CWGN0 gn0 vss 15f
XZP0  gp0  ww0  dp0  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XZN0  gn0  ww0  dn0  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XAP0  dp0  gp0  sp0  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN0  dn0  gn0  sn0  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP0  sp0  t0              sky130_fd_pr__res_generic_po w=4  l=32
XRN0  sn0  t0              sky130_fd_pr__res_generic_po w=4  l=32
XRT0  t0   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP0  outn e3_0  dp0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN0  outp e3_0  dn0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP0  vdd  e3b_0 dp0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN0  vdd  e3b_0 dn0  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XIP0  qp0  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XIN0  qn0  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XKP0  dp0  rs0  qp0  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XKN0  dn0  rs0  qn0  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XGA0  rs0  e3_0  vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB0  rs0  e3b_0 vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGC0  rm0  e3_0  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGD0  rs0  e3b_0 rm0  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGE0  rb0  rs0   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGF0  rb0  rs0   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP0  dump   rb0  qp0  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XHN0  dump   rb0  qn0  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* path 1
XCP1  gp1 inp1            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN1  gn1 inn1            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP1 gp1 vss 15f
CWGN1 gn1 vss 15f
XZP1  gp1  ww1  dp1  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XZN1  gn1  ww1  dn1  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XAP1  dp1  gp1  sp1  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN1  dn1  gn1  sn1  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP1  sp1  t1              sky130_fd_pr__res_generic_po w=4  l=32
XRN1  sn1  t1              sky130_fd_pr__res_generic_po w=4  l=32
XRT1  t1   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP1  outn e3_1  dp1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN1  outp e3_1  dn1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP1  vdd  e3b_1 dp1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN1  vdd  e3b_1 dn1  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XIP1  qp1  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XIN1  qn1  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XKP1  dp1  rs1  qp1  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XKN1  dn1  rs1  qn1  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XGA1  rs1  e3_1  vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB1  rs1  e3b_1 vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGC1  rm1  e3_1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGD1  rs1  e3b_1 rm1  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGE1  rb1  rs1   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGF1  rb1  rs1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP1  dump   rb1  qp1  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XHN1  dump   rb1  qn1  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* path 2
XCP2  gp2 inp2            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN2  gn2 inn2            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP2 gp2 vss 15f
CWGN2 gn2 vss 15f
XZP2  gp2  ww2  dp2  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XZN2  gn2  ww2  dn2  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XAP2  dp2  gp2  sp2  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN2  dn2  gn2  sn2  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP2  sp2  t2              sky130_fd_pr__res_generic_po w=4  l=32
XRN2  sn2  t2              sky130_fd_pr__res_generic_po w=4  l=32
XRT2  t2   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP2  outn e3_2  dp2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN2  outp e3_2  dn2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP2  vdd  e3b_2 dp2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN2  vdd  e3b_2 dn2  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XIP2  qp2  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XIN2  qn2  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XKP2  dp2  rs2  qp2  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XKN2  dn2  rs2  qn2  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XGA2  rs2  e3_2  vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB2  rs2  e3b_2 vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGC2  rm2  e3_2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGD2  rs2  e3b_2 rm2  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGE2  rb2  rs2   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGF2  rb2  rs2   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP2  dump   rb2  qp2  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XHN2  dump   rb2  qn2  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* path 3
XCP3  gp3 inp3            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN3  gn3 inn3            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP3 gp3 vss 15f
CWGN3 gn3 vss 15f
XZP3  gp3  ww3  dp3  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XZN3  gn3  ww3  dn3  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XAP3  dp3  gp3  sp3  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN3  dn3  gn3  sn3  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP3  sp3  t3              sky130_fd_pr__res_generic_po w=4  l=32
XRN3  sn3  t3              sky130_fd_pr__res_generic_po w=4  l=32
XRT3  t3   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP3  outn e3_3  dp3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN3  outp e3_3  dn3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP3  vdd  e3b_3 dp3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN3  vdd  e3b_3 dn3  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XIP3  qp3  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XIN3  qn3  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XKP3  dp3  rs3  qp3  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XKN3  dn3  rs3  qn3  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XGA3  rs3  e3_3  vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB3  rs3  e3b_3 vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGC3  rm3  e3_3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGD3  rs3  e3b_3 rm3  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGE3  rb3  rs3   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGF3  rb3  rs3   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP3  dump   rb3  qp3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XHN3  dump   rb3  qn3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* path 4
XCP4  gp4 inp4            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN4  gn4 inn4            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP4 gp4 vss 15f
CWGN4 gn4 vss 15f
XZP4  gp4  ww4  dp4  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XZN4  gn4  ww4  dn4  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XAP4  dp4  gp4  sp4  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN4  dn4  gn4  sn4  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP4  sp4  t4              sky130_fd_pr__res_generic_po w=4  l=32
XRN4  sn4  t4              sky130_fd_pr__res_generic_po w=4  l=32
XRT4  t4   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP4  outn e3_4  dp4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN4  outp e3_4  dn4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP4  vdd  e3b_4 dp4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN4  vdd  e3b_4 dn4  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XIP4  qp4  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XIN4  qn4  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XKP4  dp4  rs4  qp4  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XKN4  dn4  rs4  qn4  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XGA4  rs4  e3_4  vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB4  rs4  e3b_4 vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGC4  rm4  e3_4  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGD4  rs4  e3b_4 rm4  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGE4  rb4  rs4   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGF4  rb4  rs4   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP4  dump   rb4  qp4  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XHN4  dump   rb4  qn4  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* path 5
XCP5  gp5 inp5            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN5  gn5 inn5            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP5 gp5 vss 15f
CWGN5 gn5 vss 15f
XZP5  gp5  ww5  dp5  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XZN5  gn5  ww5  dn5  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XAP5  dp5  gp5  sp5  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN5  dn5  gn5  sn5  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP5  sp5  t5              sky130_fd_pr__res_generic_po w=4  l=32
XRN5  sn5  t5              sky130_fd_pr__res_generic_po w=4  l=32
XRT5  t5   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP5  outn e3_5  dp5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN5  outp e3_5  dn5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP5  vdd  e3b_5 dp5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN5  vdd  e3b_5 dn5  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XIP5  qp5  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XIN5  qn5  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XKP5  dp5  rs5  qp5  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XKN5  dn5  rs5  qn5  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XGA5  rs5  e3_5  vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB5  rs5  e3b_5 vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGC5  rm5  e3_5  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGD5  rs5  e3b_5 rm5  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGE5  rb5  rs5   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGF5  rb5  rs5   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP5  dump   rb5  qp5  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XHN5  dump   rb5  qn5  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* path 6
XCP6  gp6 inp6            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN6  gn6 inn6            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP6 gp6 vss 15f
CWGN6 gn6 vss 15f
XZP6  gp6  ww6  dp6  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XZN6  gn6  ww6  dn6  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XAP6  dp6  gp6  sp6  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN6  dn6  gn6  sn6  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP6  sp6  t6              sky130_fd_pr__res_generic_po w=4  l=32
XRN6  sn6  t6              sky130_fd_pr__res_generic_po w=4  l=32
XRT6  t6   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP6  outn e3_6  dp6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN6  outp e3_6  dn6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP6  vdd  e3b_6 dp6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN6  vdd  e3b_6 dn6  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XIP6  qp6  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XIN6  qn6  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XKP6  dp6  rs6  qp6  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XKN6  dn6  rs6  qn6  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XGA6  rs6  e3_6  vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB6  rs6  e3b_6 vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGC6  rm6  e3_6  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGD6  rs6  e3b_6 rm6  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGE6  rb6  rs6   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGF6  rb6  rs6   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP6  dump   rb6  qp6  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XHN6  dump   rb6  qn6  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* path 7
XCP7  gp7 inp7            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCN7  gn7 inn7            sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CWGP7 gp7 vss 15f
CWGN7 gn7 vss 15f
XZP7  gp7  ww7  dp7  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XZN7  gn7  ww7  dn7  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XAP7  dp7  gp7  sp7  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XAN7  dn7  gn7  sn7  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5  nf=2 ad=2.9  as=5.8  pd=23    ps=46
XRP7  sp7  t7              sky130_fd_pr__res_generic_po w=4  l=32
XRN7  sn7  t7              sky130_fd_pr__res_generic_po w=4  l=32
XRT7  t7   vss               sky130_fd_pr__res_generic_po w=2  l=10.4
XSP7  outn e3_7  dp7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XSN7  outp e3_7  dn7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDP7  vdd  e3b_7 dp7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XDN7  vdd  e3b_7 dn7  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
XIP7  qp7  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XIN7  qn7  vbr   vdd  vdd  sky130_fd_pr__pfet_01v8     w=160 l=4 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
XKP7  dp7  rs7  qp7  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XKN7  dn7  rs7  qn7  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XGA7  rs7  e3_7  vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB7  rs7  e3b_7 vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGC7  rm7  e3_7  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGD7  rs7  e3b_7 rm7  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGE7  rb7  rs7   vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGF7  rb7  rs7   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP7  dump   rb7  qp7  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XHN7  dump   rb7  qn7  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

.ends recombiner
