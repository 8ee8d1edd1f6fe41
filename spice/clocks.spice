* ------------------------------------------------------------------
* clocks.spice: phase buffers, stage-3 enables, bank windows
* ------------------------------------------------------------------
.subckt clocks
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ sck0 sck1 sck2 sck3 sck4 sck5 sck6 sck7
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ e3b_0 e3b_1 e3b_2 e3b_3 e3b_4 e3b_5 e3b_6 e3b_7
+ ww0 ww1 ww2 ww3 ww4 ww5 ww6 ww7
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7
+ vdd vss

* ------------------------------------------------------------------
* phase inputs and sampling clocks
* ------------------------------------------------------------------

* sck drives two 30 um sampling switches, so it is tapered up
XIA0 ph0  pb0  vdd vss clocks_inv wn=1 wp=2
XIB0 pb0  pd0  vdd vss clocks_inv wn=2 wp=4
XSA0 pb0  sa0  vdd vss clocks_inv wn=2 wp=4
XSB0 sa0  sb0  vdd vss clocks_inv wn=4 wp=8
XSC0 sb0  sck0 vdd vss clocks_inv wn=8 wp=16
XIA1 ph1  pb1  vdd vss clocks_inv wn=1 wp=2
XIB1 pb1  pd1  vdd vss clocks_inv wn=2 wp=4
XSA1 pb1  sa1  vdd vss clocks_inv wn=2 wp=4
XSB1 sa1  sb1  vdd vss clocks_inv wn=4 wp=8
XSC1 sb1  sck1 vdd vss clocks_inv wn=8 wp=16
XIA2 ph2  pb2  vdd vss clocks_inv wn=1 wp=2
XIB2 pb2  pd2  vdd vss clocks_inv wn=2 wp=4
XSA2 pb2  sa2  vdd vss clocks_inv wn=2 wp=4
XSB2 sa2  sb2  vdd vss clocks_inv wn=4 wp=8
XSC2 sb2  sck2 vdd vss clocks_inv wn=8 wp=16
XIA3 ph3  pb3  vdd vss clocks_inv wn=1 wp=2
XIB3 pb3  pd3  vdd vss clocks_inv wn=2 wp=4
XSA3 pb3  sa3  vdd vss clocks_inv wn=2 wp=4
XSB3 sa3  sb3  vdd vss clocks_inv wn=4 wp=8
XSC3 sb3  sck3 vdd vss clocks_inv wn=8 wp=16
XIA4 ph4  pb4  vdd vss clocks_inv wn=1 wp=2
XIB4 pb4  pd4  vdd vss clocks_inv wn=2 wp=4
XSA4 pb4  sa4  vdd vss clocks_inv wn=2 wp=4
XSB4 sa4  sb4  vdd vss clocks_inv wn=4 wp=8
XSC4 sb4  sck4 vdd vss clocks_inv wn=8 wp=16
XIA5 ph5  pb5  vdd vss clocks_inv wn=1 wp=2
XIB5 pb5  pd5  vdd vss clocks_inv wn=2 wp=4
XSA5 pb5  sa5  vdd vss clocks_inv wn=2 wp=4
XSB5 sa5  sb5  vdd vss clocks_inv wn=4 wp=8
XSC5 sb5  sck5 vdd vss clocks_inv wn=8 wp=16
XIA6 ph6  pb6  vdd vss clocks_inv wn=1 wp=2
XIB6 pb6  pd6  vdd vss clocks_inv wn=2 wp=4
XSA6 pb6  sa6  vdd vss clocks_inv wn=2 wp=4
XSB6 sa6  sb6  vdd vss clocks_inv wn=4 wp=8
XSC6 sb6  sck6 vdd vss clocks_inv wn=8 wp=16
XIA7 ph7  pb7  vdd vss clocks_inv wn=1 wp=2
XIB7 pb7  pd7  vdd vss clocks_inv wn=2 wp=4
XSA7 pb7  sa7  vdd vss clocks_inv wn=2 wp=4
XSB7 sa7  sb7  vdd vss clocks_inv wn=4 wp=8
XSC7 sb7  sck7 vdd vss clocks_inv wn=8 wp=16

* ------------------------------------------------------------------
* stage-3 enables
* ------------------------------------------------------------------

* e3_x is set by ph[x+1] and reset by ph[x+2], so the enables tile
* the frame and hand over on one edge. The latch is of NANDs on the
* inverted phases, so on either edge the rising one of e3_x and e3b_x
* leads: the stage-3 drain switches make before they break.
* e3b_x, which takes the drain to vdd, is the latch's complement and
* wr_x: high in slots x+7 and x only. Through ww_x (slots x+2 to x+6)
* both enables are low and the recombiner puts each half's drain on its
* reset source, and e3b_x rises only once wr_x has risen, two gate
* delays after ww_x has fallen and opened the stage-3 reset switches.
* At ph[x+2] e3b_x pulses high for about two gate delays, between eqb_x
* rising and wr_x falling, which only parks the drain at vdd.
XEA0 pb1  eqb0 eq0   vdd vss clocks_nand2
XEB0 pb2  eq0  eqb0  vdd vss clocks_nand2
XEC0 eq0  en0  vdd vss clocks_inv wn=1 wp=2
XED0 en0  e3_0 vdd vss clocks_inv wn=2 wp=4
XEE0 eqb0 wr0 ebn0 vdd vss clocks_nand2
XEF0 ebn0 e3b_0 vdd vss clocks_inv wn=2 wp=4
XEA1 pb2  eqb1 eq1   vdd vss clocks_nand2
XEB1 pb3  eq1  eqb1  vdd vss clocks_nand2
XEC1 eq1  en1  vdd vss clocks_inv wn=1 wp=2
XED1 en1  e3_1 vdd vss clocks_inv wn=2 wp=4
XEE1 eqb1 wr1 ebn1 vdd vss clocks_nand2
XEF1 ebn1 e3b_1 vdd vss clocks_inv wn=2 wp=4
XEA2 pb3  eqb2 eq2   vdd vss clocks_nand2
XEB2 pb4  eq2  eqb2  vdd vss clocks_nand2
XEC2 eq2  en2  vdd vss clocks_inv wn=1 wp=2
XED2 en2  e3_2 vdd vss clocks_inv wn=2 wp=4
XEE2 eqb2 wr2 ebn2 vdd vss clocks_nand2
XEF2 ebn2 e3b_2 vdd vss clocks_inv wn=2 wp=4
XEA3 pb4  eqb3 eq3   vdd vss clocks_nand2
XEB3 pb5  eq3  eqb3  vdd vss clocks_nand2
XEC3 eq3  en3  vdd vss clocks_inv wn=1 wp=2
XED3 en3  e3_3 vdd vss clocks_inv wn=2 wp=4
XEE3 eqb3 wr3 ebn3 vdd vss clocks_nand2
XEF3 ebn3 e3b_3 vdd vss clocks_inv wn=2 wp=4
XEA4 pb5  eqb4 eq4   vdd vss clocks_nand2
XEB4 pb6  eq4  eqb4  vdd vss clocks_nand2
XEC4 eq4  en4  vdd vss clocks_inv wn=1 wp=2
XED4 en4  e3_4 vdd vss clocks_inv wn=2 wp=4
XEE4 eqb4 wr4 ebn4 vdd vss clocks_nand2
XEF4 ebn4 e3b_4 vdd vss clocks_inv wn=2 wp=4
XEA5 pb6  eqb5 eq5   vdd vss clocks_nand2
XEB5 pb7  eq5  eqb5  vdd vss clocks_nand2
XEC5 eq5  en5  vdd vss clocks_inv wn=1 wp=2
XED5 en5  e3_5 vdd vss clocks_inv wn=2 wp=4
XEE5 eqb5 wr5 ebn5 vdd vss clocks_nand2
XEF5 ebn5 e3b_5 vdd vss clocks_inv wn=2 wp=4
XEA6 pb7  eqb6 eq6   vdd vss clocks_nand2
XEB6 pb0  eq6  eqb6  vdd vss clocks_nand2
XEC6 eq6  en6  vdd vss clocks_inv wn=1 wp=2
XED6 en6  e3_6 vdd vss clocks_inv wn=2 wp=4
XEE6 eqb6 wr6 ebn6 vdd vss clocks_nand2
XEF6 ebn6 e3b_6 vdd vss clocks_inv wn=2 wp=4
XEA7 pb0  eqb7 eq7   vdd vss clocks_nand2
XEB7 pb1  eq7  eqb7  vdd vss clocks_nand2
XEC7 eq7  en7  vdd vss clocks_inv wn=1 wp=2
XED7 en7  e3_7 vdd vss clocks_inv wn=2 wp=4
XEE7 eqb7 wr7 ebn7 vdd vss clocks_nand2
XEF7 ebn7 e3b_7 vdd vss clocks_inv wn=2 wp=4

* ------------------------------------------------------------------
* write and read windows
* ------------------------------------------------------------------

* ww_x is set by ph[x+2] and reset by ph[x+7]; wr_x is its
* non-overlapping complement. At ph[x+2] the order is e3_x off,
* wr_x off, ww_x on, two gate delays apart.
XWA0 pd7  wqb0 wq0   vdd vss clocks_nor2
XWB0 pd2  wq0  wqb0  vdd vss clocks_nor2
XNA0 wqb0 wr0  na0   vdd vss clocks_nor2
XNB0 wq0  ww0  nb0   vdd vss clocks_nor2
XDA0 na0  nan0 vdd vss clocks_inv wn=1 wp=2
XDB0 nan0 ww0  vdd vss clocks_inv wn=2 wp=4
XDC0 nb0  nbn0 vdd vss clocks_inv wn=1 wp=2
XDD0 nbn0 wr0  vdd vss clocks_inv wn=2 wp=4

XWA1 pd0  wqb1 wq1   vdd vss clocks_nor2
XWB1 pd3  wq1  wqb1  vdd vss clocks_nor2
XNA1 wqb1 wr1  na1   vdd vss clocks_nor2
XNB1 wq1  ww1  nb1   vdd vss clocks_nor2
XDA1 na1  nan1 vdd vss clocks_inv wn=1 wp=2
XDB1 nan1 ww1  vdd vss clocks_inv wn=2 wp=4
XDC1 nb1  nbn1 vdd vss clocks_inv wn=1 wp=2
XDD1 nbn1 wr1  vdd vss clocks_inv wn=2 wp=4

XWA2 pd1  wqb2 wq2   vdd vss clocks_nor2
XWB2 pd4  wq2  wqb2  vdd vss clocks_nor2
XNA2 wqb2 wr2  na2   vdd vss clocks_nor2
XNB2 wq2  ww2  nb2   vdd vss clocks_nor2
XDA2 na2  nan2 vdd vss clocks_inv wn=1 wp=2
XDB2 nan2 ww2  vdd vss clocks_inv wn=2 wp=4
XDC2 nb2  nbn2 vdd vss clocks_inv wn=1 wp=2
XDD2 nbn2 wr2  vdd vss clocks_inv wn=2 wp=4

XWA3 pd2  wqb3 wq3   vdd vss clocks_nor2
XWB3 pd5  wq3  wqb3  vdd vss clocks_nor2
XNA3 wqb3 wr3  na3   vdd vss clocks_nor2
XNB3 wq3  ww3  nb3   vdd vss clocks_nor2
XDA3 na3  nan3 vdd vss clocks_inv wn=1 wp=2
XDB3 nan3 ww3  vdd vss clocks_inv wn=2 wp=4
XDC3 nb3  nbn3 vdd vss clocks_inv wn=1 wp=2
XDD3 nbn3 wr3  vdd vss clocks_inv wn=2 wp=4

XWA4 pd3  wqb4 wq4   vdd vss clocks_nor2
XWB4 pd6  wq4  wqb4  vdd vss clocks_nor2
XNA4 wqb4 wr4  na4   vdd vss clocks_nor2
XNB4 wq4  ww4  nb4   vdd vss clocks_nor2
XDA4 na4  nan4 vdd vss clocks_inv wn=1 wp=2
XDB4 nan4 ww4  vdd vss clocks_inv wn=2 wp=4
XDC4 nb4  nbn4 vdd vss clocks_inv wn=1 wp=2
XDD4 nbn4 wr4  vdd vss clocks_inv wn=2 wp=4

XWA5 pd4  wqb5 wq5   vdd vss clocks_nor2
XWB5 pd7  wq5  wqb5  vdd vss clocks_nor2
XNA5 wqb5 wr5  na5   vdd vss clocks_nor2
XNB5 wq5  ww5  nb5   vdd vss clocks_nor2
XDA5 na5  nan5 vdd vss clocks_inv wn=1 wp=2
XDB5 nan5 ww5  vdd vss clocks_inv wn=2 wp=4
XDC5 nb5  nbn5 vdd vss clocks_inv wn=1 wp=2
XDD5 nbn5 wr5  vdd vss clocks_inv wn=2 wp=4

XWA6 pd5  wqb6 wq6   vdd vss clocks_nor2
XWB6 pd0  wq6  wqb6  vdd vss clocks_nor2
XNA6 wqb6 wr6  na6   vdd vss clocks_nor2
XNB6 wq6  ww6  nb6   vdd vss clocks_nor2
XDA6 na6  nan6 vdd vss clocks_inv wn=1 wp=2
XDB6 nan6 ww6  vdd vss clocks_inv wn=2 wp=4
XDC6 nb6  nbn6 vdd vss clocks_inv wn=1 wp=2
XDD6 nbn6 wr6  vdd vss clocks_inv wn=2 wp=4

XWA7 pd6  wqb7 wq7   vdd vss clocks_nor2
XWB7 pd1  wq7  wqb7  vdd vss clocks_nor2
XNA7 wqb7 wr7  na7   vdd vss clocks_nor2
XNB7 wq7  ww7  nb7   vdd vss clocks_nor2
XDA7 na7  nan7 vdd vss clocks_inv wn=1 wp=2
XDB7 nan7 ww7  vdd vss clocks_inv wn=2 wp=4
XDC7 nb7  nbn7 vdd vss clocks_inv wn=1 wp=2
XDD7 nbn7 wr7  vdd vss clocks_inv wn=2 wp=4

.ends clocks

* ------------------------------------------------------------------
* gates
* ------------------------------------------------------------------
.subckt clocks_inv a y vdd vss wn=1 wp=2
XN   y  a  vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP   y  a  vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clocks_inv

.subckt clocks_nand2 a b y vdd vss
XNA  y  a  m   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB  m  b  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA  y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB  y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clocks_nand2

.subckt clocks_nor2 a b y vdd vss
XNA  y  a  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB  y  b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA  m  a  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB  y  b  m   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clocks_nor2
