* ------------------------------------------------------------------
* bank_drive.spice: write and read enables of one path
* ------------------------------------------------------------------

* pi = selw and ww, pob = not (selr and wr), po = selr and wr
.subckt bank_drive
+ selw0 selw1 selw2 selw3 selw4 selw5 selw6 selw7
+ selr0 selr1 selr2 selr3 selr4 selr5 selr6 selr7
+ ww wr
+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7
+ po0 po1 po2 po3 po4 po5 po6 po7
+ pob0 pob1 pob2 pob3 pob4 pob5 pob6 pob7
+ vdd vss
XW0 selw0 ww pi0 vdd vss bank_drive_and
XW1 selw1 ww pi1 vdd vss bank_drive_and
XW2 selw2 ww pi2 vdd vss bank_drive_and
XW3 selw3 ww pi3 vdd vss bank_drive_and
XW4 selw4 ww pi4 vdd vss bank_drive_and
XW5 selw5 ww pi5 vdd vss bank_drive_and
XW6 selw6 ww pi6 vdd vss bank_drive_and
XW7 selw7 ww pi7 vdd vss bank_drive_and
XR0 selr0 wr pob0 po0 vdd vss bank_drive_read
XR1 selr1 wr pob1 po1 vdd vss bank_drive_read
XR2 selr2 wr pob2 po2 vdd vss bank_drive_read
XR3 selr3 wr pob3 po3 vdd vss bank_drive_read
XR4 selr4 wr pob4 po4 vdd vss bank_drive_read
XR5 selr5 wr pob5 po5 vdd vss bank_drive_read
XR6 selr6 wr pob6 po6 vdd vss bank_drive_read
XR7 selr7 wr pob7 po7 vdd vss bank_drive_read

* row wire load estimates, dropped once the bank is drawn
CWW  ww   vss 20f
CWR  wr   vss 20f
.ends bank_drive

* ------------------------------------------------------------------
* write enable, drives two 4 um write switches
* ------------------------------------------------------------------
.subckt bank_drive_and a b y vdd vss
XNA  nx   a    m    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB  m    b    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA  nx   a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB  nx   b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI  y    nx   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI  y    nx   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bank_drive_and

* ------------------------------------------------------------------
* read enable pair, drives two headers and two footers
* ------------------------------------------------------------------
.subckt bank_drive_read a b yb y vdd vss
XNA  yb   a    m    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB  m    b    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA  yb   a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB  yb   b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI  y    yb   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XPI  y    yb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends bank_drive_read
