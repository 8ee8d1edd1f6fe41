* ------------------------------------------------------------------
* tiller_tap.spice: top of the delay tap
* ------------------------------------------------------------------
.subckt tiller_tap inp inn outp outn ibias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ selw0 selw1 selw2 selw3 selw4 selw5 selw6 selw7 selw8 selw9 selw10 selw11 selw12 selw13 selw14 selw15
+ selw16 selw17 selw18 selw19 selw20 selw21 selw22 selw23 selw24 selw25 selw26 selw27 selw28 selw29 selw30 selw31
+ selw32 selw33 selw34 selw35 selw36 selw37 selw38 selw39 selw40 selw41 selw42 selw43 selw44 selw45 selw46 selw47
+ selw48 selw49 selw50 selw51 selw52 selw53 selw54 selw55 selw56 selw57 selw58 selw59 selw60 selw61 selw62 selw63
+ selr0 selr1 selr2 selr3 selr4 selr5 selr6 selr7 selr8 selr9 selr10 selr11 selr12 selr13 selr14 selr15
+ selr16 selr17 selr18 selr19 selr20 selr21 selr22 selr23 selr24 selr25 selr26 selr27 selr28 selr29 selr30 selr31
+ selr32 selr33 selr34 selr35 selr36 selr37 selr38 selr39 selr40 selr41 selr42 selr43 selr44 selr45 selr46 selr47
+ selr48 selr49 selr50 selr51 selr52 selr53 selr54 selr55 selr56 selr57 selr58 selr59 selr60 selr61 selr62 selr63
+ vdd vss

* ------------------------------------------------------------------
* bias, reference, input and clocks
* ------------------------------------------------------------------
XBIAS ibias vbn vbp vdd vss bias
XVREF vm vm vdd vss vref
XIN   inp inn bp bn vcm vbp vdd vss input_buffer
XRAIL vh vrep vrep vcm vdd vss stage1_rail
XCLK
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ sck0 sck1 sck2 sck3 sck4 sck5 sck6 sck7
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ e3b_0 e3b_1 e3b_2 e3b_3 e3b_4 e3b_5 e3b_6 e3b_7
+ ww0 ww1 ww2 ww3 ww4 ww5 ww6 ww7
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7
+ vdd vss clocks

* wire load estimates of the long lines
CWPH0 ph0 vss 30f
CWPH1 ph1 vss 30f
CWPH2 ph2 vss 30f
CWPH3 ph3 vss 30f
CWPH4 ph4 vss 30f
CWPH5 ph5 vss 30f
CWPH6 ph6 vss 30f
CWPH7 ph7 vss 30f
CWBP  bp   vss 60f
CWBN  bn   vss 60f
CWS0  sck0 vss 20f
CWS1  sck1 vss 20f
CWS2  sck2 vss 20f
CWS3  sck3 vss 20f
CWS4  sck4 vss 20f
CWS5  sck5 vss 20f
CWS6  sck6 vss 20f
CWS7  sck7 vss 20f
CWE0  e3_0 vss 20f
CWE1  e3_1 vss 20f
CWE2  e3_2 vss 20f
CWE3  e3_3 vss 20f
CWE4  e3_4 vss 20f
CWE5  e3_5 vss 20f
CWE6  e3_6 vss 20f
CWE7  e3_7 vss 20f

* ------------------------------------------------------------------
* path 0
* ------------------------------------------------------------------
XS0 bp bn sck0 s1p0 s1n0 vh vdd vss sampler load_w=72
XD0
+ selw0 selw1 selw2 selw3 selw4 selw5 selw6 selw7
+ selr0 selr1 selr2 selr3 selr4 selr5 selr6 selr7
+ ww0 wr0
+ pi0_0 pi0_1 pi0_2 pi0_3 pi0_4 pi0_5 pi0_6 pi0_7
+ po0_0 po0_1 po0_2 po0_3 po0_4 po0_5 po0_6 po0_7
+ pob0_0 pob0_1 pob0_2 pob0_3 pob0_4 pob0_5 pob0_6 pob0_7
+ vdd vss bank_drive
XB0 s1p0 s1n0
+ pi0_0 pi0_1 pi0_2 pi0_3 pi0_4 pi0_5 pi0_6 pi0_7
+ po0_0 po0_1 po0_2 po0_3 po0_4 po0_5 po0_6 po0_7
+ pob0_0 pob0_1 pob0_2 pob0_3 pob0_4 pob0_5 pob0_6 pob0_7
+ rdp0 rdn0 rdp0 rdn0 vdd vss bank

* ------------------------------------------------------------------
* path 1
* ------------------------------------------------------------------
XS1 bp bn sck1 s1p1 s1n1 vh vdd vss sampler load_w=72
XD1
+ selw8 selw9 selw10 selw11 selw12 selw13 selw14 selw15
+ selr8 selr9 selr10 selr11 selr12 selr13 selr14 selr15
+ ww1 wr1
+ pi1_0 pi1_1 pi1_2 pi1_3 pi1_4 pi1_5 pi1_6 pi1_7
+ po1_0 po1_1 po1_2 po1_3 po1_4 po1_5 po1_6 po1_7
+ pob1_0 pob1_1 pob1_2 pob1_3 pob1_4 pob1_5 pob1_6 pob1_7
+ vdd vss bank_drive
XB1 s1p1 s1n1
+ pi1_0 pi1_1 pi1_2 pi1_3 pi1_4 pi1_5 pi1_6 pi1_7
+ po1_0 po1_1 po1_2 po1_3 po1_4 po1_5 po1_6 po1_7
+ pob1_0 pob1_1 pob1_2 pob1_3 pob1_4 pob1_5 pob1_6 pob1_7
+ rdp1 rdn1 rdp1 rdn1 vdd vss bank

* ------------------------------------------------------------------
* path 2
* ------------------------------------------------------------------
XS2 bp bn sck2 s1p2 s1n2 vh vdd vss sampler load_w=72
XD2
+ selw16 selw17 selw18 selw19 selw20 selw21 selw22 selw23
+ selr16 selr17 selr18 selr19 selr20 selr21 selr22 selr23
+ ww2 wr2
+ pi2_0 pi2_1 pi2_2 pi2_3 pi2_4 pi2_5 pi2_6 pi2_7
+ po2_0 po2_1 po2_2 po2_3 po2_4 po2_5 po2_6 po2_7
+ pob2_0 pob2_1 pob2_2 pob2_3 pob2_4 pob2_5 pob2_6 pob2_7
+ vdd vss bank_drive
XB2 s1p2 s1n2
+ pi2_0 pi2_1 pi2_2 pi2_3 pi2_4 pi2_5 pi2_6 pi2_7
+ po2_0 po2_1 po2_2 po2_3 po2_4 po2_5 po2_6 po2_7
+ pob2_0 pob2_1 pob2_2 pob2_3 pob2_4 pob2_5 pob2_6 pob2_7
+ rdp2 rdn2 rdp2 rdn2 vdd vss bank

* ------------------------------------------------------------------
* path 3
* ------------------------------------------------------------------
XS3 bp bn sck3 s1p3 s1n3 vh vdd vss sampler load_w=72
XD3
+ selw24 selw25 selw26 selw27 selw28 selw29 selw30 selw31
+ selr24 selr25 selr26 selr27 selr28 selr29 selr30 selr31
+ ww3 wr3
+ pi3_0 pi3_1 pi3_2 pi3_3 pi3_4 pi3_5 pi3_6 pi3_7
+ po3_0 po3_1 po3_2 po3_3 po3_4 po3_5 po3_6 po3_7
+ pob3_0 pob3_1 pob3_2 pob3_3 pob3_4 pob3_5 pob3_6 pob3_7
+ vdd vss bank_drive
XB3 s1p3 s1n3
+ pi3_0 pi3_1 pi3_2 pi3_3 pi3_4 pi3_5 pi3_6 pi3_7
+ po3_0 po3_1 po3_2 po3_3 po3_4 po3_5 po3_6 po3_7
+ pob3_0 pob3_1 pob3_2 pob3_3 pob3_4 pob3_5 pob3_6 pob3_7
+ rdp3 rdn3 rdp3 rdn3 vdd vss bank

* ------------------------------------------------------------------
* path 4
* ------------------------------------------------------------------
XS4 bp bn sck4 s1p4 s1n4 vh vdd vss sampler load_w=72
XD4
+ selw32 selw33 selw34 selw35 selw36 selw37 selw38 selw39
+ selr32 selr33 selr34 selr35 selr36 selr37 selr38 selr39
+ ww4 wr4
+ pi4_0 pi4_1 pi4_2 pi4_3 pi4_4 pi4_5 pi4_6 pi4_7
+ po4_0 po4_1 po4_2 po4_3 po4_4 po4_5 po4_6 po4_7
+ pob4_0 pob4_1 pob4_2 pob4_3 pob4_4 pob4_5 pob4_6 pob4_7
+ vdd vss bank_drive
XB4 s1p4 s1n4
+ pi4_0 pi4_1 pi4_2 pi4_3 pi4_4 pi4_5 pi4_6 pi4_7
+ po4_0 po4_1 po4_2 po4_3 po4_4 po4_5 po4_6 po4_7
+ pob4_0 pob4_1 pob4_2 pob4_3 pob4_4 pob4_5 pob4_6 pob4_7
+ rdp4 rdn4 rdp4 rdn4 vdd vss bank

* ------------------------------------------------------------------
* path 5
* ------------------------------------------------------------------
XS5 bp bn sck5 s1p5 s1n5 vh vdd vss sampler load_w=72
XD5
+ selw40 selw41 selw42 selw43 selw44 selw45 selw46 selw47
+ selr40 selr41 selr42 selr43 selr44 selr45 selr46 selr47
+ ww5 wr5
+ pi5_0 pi5_1 pi5_2 pi5_3 pi5_4 pi5_5 pi5_6 pi5_7
+ po5_0 po5_1 po5_2 po5_3 po5_4 po5_5 po5_6 po5_7
+ pob5_0 pob5_1 pob5_2 pob5_3 pob5_4 pob5_5 pob5_6 pob5_7
+ vdd vss bank_drive
XB5 s1p5 s1n5
+ pi5_0 pi5_1 pi5_2 pi5_3 pi5_4 pi5_5 pi5_6 pi5_7
+ po5_0 po5_1 po5_2 po5_3 po5_4 po5_5 po5_6 po5_7
+ pob5_0 pob5_1 pob5_2 pob5_3 pob5_4 pob5_5 pob5_6 pob5_7
+ rdp5 rdn5 rdp5 rdn5 vdd vss bank

* ------------------------------------------------------------------
* path 6
* ------------------------------------------------------------------
XS6 bp bn sck6 s1p6 s1n6 vh vdd vss sampler load_w=72
XD6
+ selw48 selw49 selw50 selw51 selw52 selw53 selw54 selw55
+ selr48 selr49 selr50 selr51 selr52 selr53 selr54 selr55
+ ww6 wr6
+ pi6_0 pi6_1 pi6_2 pi6_3 pi6_4 pi6_5 pi6_6 pi6_7
+ po6_0 po6_1 po6_2 po6_3 po6_4 po6_5 po6_6 po6_7
+ pob6_0 pob6_1 pob6_2 pob6_3 pob6_4 pob6_5 pob6_6 pob6_7
+ vdd vss bank_drive
XB6 s1p6 s1n6
+ pi6_0 pi6_1 pi6_2 pi6_3 pi6_4 pi6_5 pi6_6 pi6_7
+ po6_0 po6_1 po6_2 po6_3 po6_4 po6_5 po6_6 po6_7
+ pob6_0 pob6_1 pob6_2 pob6_3 pob6_4 pob6_5 pob6_6 pob6_7
+ rdp6 rdn6 rdp6 rdn6 vdd vss bank

* ------------------------------------------------------------------
* path 7
* ------------------------------------------------------------------
XS7 bp bn sck7 s1p7 s1n7 vh vdd vss sampler load_w=72
XD7
+ selw56 selw57 selw58 selw59 selw60 selw61 selw62 selw63
+ selr56 selr57 selr58 selr59 selr60 selr61 selr62 selr63
+ ww7 wr7
+ pi7_0 pi7_1 pi7_2 pi7_3 pi7_4 pi7_5 pi7_6 pi7_7
+ po7_0 po7_1 po7_2 po7_3 po7_4 po7_5 po7_6 po7_7
+ pob7_0 pob7_1 pob7_2 pob7_3 pob7_4 pob7_5 pob7_6 pob7_7
+ vdd vss bank_drive
XB7 s1p7 s1n7
+ pi7_0 pi7_1 pi7_2 pi7_3 pi7_4 pi7_5 pi7_6 pi7_7
+ po7_0 po7_1 po7_2 po7_3 po7_4 po7_5 po7_6 po7_7
+ pob7_0 pob7_1 pob7_2 pob7_3 pob7_4 pob7_5 pob7_6 pob7_7
+ rdp7 rdn7 rdp7 rdn7 vdd vss bank

* select line wire load estimates
CWW0 selw0 vss 15f
CWW1 selw1 vss 15f
CWW2 selw2 vss 15f
CWW3 selw3 vss 15f
CWW4 selw4 vss 15f
CWW5 selw5 vss 15f
CWW6 selw6 vss 15f
CWW7 selw7 vss 15f
CWW8 selw8 vss 15f
CWW9 selw9 vss 15f
CWW10 selw10 vss 15f
CWW11 selw11 vss 15f
CWW12 selw12 vss 15f
CWW13 selw13 vss 15f
CWW14 selw14 vss 15f
CWW15 selw15 vss 15f
CWW16 selw16 vss 15f
CWW17 selw17 vss 15f
CWW18 selw18 vss 15f
CWW19 selw19 vss 15f
CWW20 selw20 vss 15f
CWW21 selw21 vss 15f
CWW22 selw22 vss 15f
CWW23 selw23 vss 15f
CWW24 selw24 vss 15f
CWW25 selw25 vss 15f
CWW26 selw26 vss 15f
CWW27 selw27 vss 15f
CWW28 selw28 vss 15f
CWW29 selw29 vss 15f
CWW30 selw30 vss 15f
CWW31 selw31 vss 15f
CWW32 selw32 vss 15f
CWW33 selw33 vss 15f
CWW34 selw34 vss 15f
CWW35 selw35 vss 15f
CWW36 selw36 vss 15f
CWW37 selw37 vss 15f
CWW38 selw38 vss 15f
CWW39 selw39 vss 15f
CWW40 selw40 vss 15f
CWW41 selw41 vss 15f
CWW42 selw42 vss 15f
CWW43 selw43 vss 15f
CWW44 selw44 vss 15f
CWW45 selw45 vss 15f
CWW46 selw46 vss 15f
CWW47 selw47 vss 15f
CWW48 selw48 vss 15f
CWW49 selw49 vss 15f
CWW50 selw50 vss 15f
CWW51 selw51 vss 15f
CWW52 selw52 vss 15f
CWW53 selw53 vss 15f
CWW54 selw54 vss 15f
CWW55 selw55 vss 15f
CWW56 selw56 vss 15f
CWW57 selw57 vss 15f
CWW58 selw58 vss 15f
CWW59 selw59 vss 15f
CWW60 selw60 vss 15f
CWW61 selw61 vss 15f
CWW62 selw62 vss 15f
CWW63 selw63 vss 15f
CWR0 selr0 vss 15f
CWR1 selr1 vss 15f
CWR2 selr2 vss 15f
CWR3 selr3 vss 15f
CWR4 selr4 vss 15f
CWR5 selr5 vss 15f
CWR6 selr6 vss 15f
CWR7 selr7 vss 15f
CWR8 selr8 vss 15f
CWR9 selr9 vss 15f
CWR10 selr10 vss 15f
CWR11 selr11 vss 15f
CWR12 selr12 vss 15f
CWR13 selr13 vss 15f
CWR14 selr14 vss 15f
CWR15 selr15 vss 15f
CWR16 selr16 vss 15f
CWR17 selr17 vss 15f
CWR18 selr18 vss 15f
CWR19 selr19 vss 15f
CWR20 selr20 vss 15f
CWR21 selr21 vss 15f
CWR22 selr22 vss 15f
CWR23 selr23 vss 15f
CWR24 selr24 vss 15f
CWR25 selr25 vss 15f
CWR26 selr26 vss 15f
CWR27 selr27 vss 15f
CWR28 selr28 vss 15f
CWR29 selr29 vss 15f
CWR30 selr30 vss 15f
CWR31 selr31 vss 15f
CWR32 selr32 vss 15f
CWR33 selr33 vss 15f
CWR34 selr34 vss 15f
CWR35 selr35 vss 15f
CWR36 selr36 vss 15f
CWR37 selr37 vss 15f
CWR38 selr38 vss 15f
CWR39 selr39 vss 15f
CWR40 selr40 vss 15f
CWR41 selr41 vss 15f
CWR42 selr42 vss 15f
CWR43 selr43 vss 15f
CWR44 selr44 vss 15f
CWR45 selr45 vss 15f
CWR46 selr46 vss 15f
CWR47 selr47 vss 15f
CWR48 selr48 vss 15f
CWR49 selr49 vss 15f
CWR50 selr50 vss 15f
CWR51 selr51 vss 15f
CWR52 selr52 vss 15f
CWR53 selr53 vss 15f
CWR54 selr54 vss 15f
CWR55 selr55 vss 15f
CWR56 selr56 vss 15f
CWR57 selr57 vss 15f
CWR58 selr58 vss 15f
CWR59 selr59 vss 15f
CWR60 selr60 vss 15f
CWR61 selr61 vss 15f
CWR62 selr62 vss 15f
CWR63 selr63 vss 15f

* ------------------------------------------------------------------
* recombiner and driver
* ------------------------------------------------------------------
XREC
+ rdp0 rdp1 rdp2 rdp3 rdp4 rdp5 rdp6 rdp7
+ rdn0 rdn1 rdn2 rdn3 rdn4 rdn5 rdn6 rdn7
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ e3b_0 e3b_1 e3b_2 e3b_3 e3b_4 e3b_5 e3b_6 e3b_7
+ ww0 ww1 ww2 ww3 ww4 ww5 ww6 ww7
+ sump sumn vbp vdd vss recombiner
* common-mode loop, broken at drv_cm only in the stability bench
XDRV  sump sumn outp outn vdd vss vbn drv_cm drv_cm driver

.ends tiller_tap
