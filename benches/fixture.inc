* ------------------------------------------------------------------
* fixture.inc: supply, phases, sequencer, tap and loads of a bench
* ------------------------------------------------------------------

* A deck that includes this defines the source EMFs sp and sn, and the
* sequencer inputs rst_n and code0 to code3.

* supply and chip reference
vsup  vsup 0 {vdd}
iib   vsup ibias 20u

* phases through 50 ohm, 50 ps edges, 2.4 ns high
vph0  phs0 0 pulse(0 {vdd} 0n 50p 50p 2.35n 20n)
rph0  phs0 ph0 50
vph1  phs1 0 pulse(0 {vdd} 2.5n 50p 50p 2.35n 20n)
rph1  phs1 ph1 50
vph2  phs2 0 pulse(0 {vdd} 5n 50p 50p 2.35n 20n)
rph2  phs2 ph2 50
vph3  phs3 0 pulse(0 {vdd} 7.5n 50p 50p 2.35n 20n)
rph3  phs3 ph3 50
vph4  phs4 0 pulse(0 {vdd} 10n 50p 50p 2.35n 20n)
rph4  phs4 ph4 50
vph5  phs5 0 pulse(0 {vdd} 12.5n 50p 50p 2.35n 20n)
rph5  phs5 ph5 50
vph6  phs6 0 pulse(0 {vdd} 15n 50p 50p 2.35n 20n)
rph6  phs6 ph6 50
vph7  phs7 0 pulse(0 {vdd} 17.5n 50p 50p 2.35n 20n)
rph7  phs7 ph7 50

* inputs through 50 ohm per side
rsp   sp inp 50
rsn   sn inn 50

* sequencer
.include $ROOT/spice/sequencer_cosim.inc
xseq  ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rst_n code0 code1 code2 code3
+ selw0 selw1 selw2 selw3 selw4 selw5 selw6 selw7 selw8 selw9 selw10 selw11 selw12 selw13 selw14 selw15
+ selw16 selw17 selw18 selw19 selw20 selw21 selw22 selw23 selw24 selw25 selw26 selw27 selw28 selw29 selw30 selw31
+ selw32 selw33 selw34 selw35 selw36 selw37 selw38 selw39 selw40 selw41 selw42 selw43 selw44 selw45 selw46 selw47
+ selw48 selw49 selw50 selw51 selw52 selw53 selw54 selw55 selw56 selw57 selw58 selw59 selw60 selw61 selw62 selw63
+ selr0 selr1 selr2 selr3 selr4 selr5 selr6 selr7 selr8 selr9 selr10 selr11 selr12 selr13 selr14 selr15
+ selr16 selr17 selr18 selr19 selr20 selr21 selr22 selr23 selr24 selr25 selr26 selr27 selr28 selr29 selr30 selr31
+ selr32 selr33 selr34 selr35 selr36 selr37 selr38 selr39 selr40 selr41 selr42 selr43 selr44 selr45 selr46 selr47
+ selr48 selr49 selr50 selr51 selr52 selr53 selr54 selr55 selr56 selr57 selr58 selr59 selr60 selr61 selr62 selr63
+ sequencer

* delay tap
* The supply node is not named vdd, because ngspice 45 read that name
* as the parameter on this long instance line.
.include $ROOT/spice/tiller_tap.spice
xdut  inp inn outp outn ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ selw0 selw1 selw2 selw3 selw4 selw5 selw6 selw7 selw8 selw9 selw10 selw11 selw12 selw13 selw14 selw15
+ selw16 selw17 selw18 selw19 selw20 selw21 selw22 selw23 selw24 selw25 selw26 selw27 selw28 selw29 selw30 selw31
+ selw32 selw33 selw34 selw35 selw36 selw37 selw38 selw39 selw40 selw41 selw42 selw43 selw44 selw45 selw46 selw47
+ selw48 selw49 selw50 selw51 selw52 selw53 selw54 selw55 selw56 selw57 selw58 selw59 selw60 selw61 selw62 selw63
+ selr0 selr1 selr2 selr3 selr4 selr5 selr6 selr7 selr8 selr9 selr10 selr11 selr12 selr13 selr14 selr15
+ selr16 selr17 selr18 selr19 selr20 selr21 selr22 selr23 selr24 selr25 selr26 selr27 selr28 selr29 selr30 selr31
+ selr32 selr33 selr34 selr35 selr36 selr37 selr38 selr39 selr40 selr41 selr42 selr43 selr44 selr45 selr46 selr47
+ selr48 selr49 selr50 selr51 selr52 selr53 selr54 selr55 selr56 selr57 selr58 selr59 selr60 selr61 selr62 selr63
+ vsup 0 tiller_tap

* output loads
copp  outp 0 1p
ropp  outp 0 2k
conn  outn 0 1p
ronn  outn 0 2k

* The bank caps start at mid-supply, as if written with no input. Left
* floating, the operating point puts them anywhere and code 8 would read
* those values for the first eight frames.
.ic v(xdut.xb0.cp0)={vdd/2} v(xdut.xb0.cp1)={vdd/2} v(xdut.xb0.cp2)={vdd/2} v(xdut.xb0.cp3)={vdd/2} v(xdut.xb0.cp4)={vdd/2} v(xdut.xb0.cp5)={vdd/2} v(xdut.xb0.cp6)={vdd/2} v(xdut.xb0.cp7)={vdd/2} v(xdut.xb0.cn0)={vdd/2} v(xdut.xb0.cn1)={vdd/2} v(xdut.xb0.cn2)={vdd/2} v(xdut.xb0.cn3)={vdd/2} v(xdut.xb0.cn4)={vdd/2} v(xdut.xb0.cn5)={vdd/2} v(xdut.xb0.cn6)={vdd/2} v(xdut.xb0.cn7)={vdd/2}
.ic v(xdut.xb1.cp0)={vdd/2} v(xdut.xb1.cp1)={vdd/2} v(xdut.xb1.cp2)={vdd/2} v(xdut.xb1.cp3)={vdd/2} v(xdut.xb1.cp4)={vdd/2} v(xdut.xb1.cp5)={vdd/2} v(xdut.xb1.cp6)={vdd/2} v(xdut.xb1.cp7)={vdd/2} v(xdut.xb1.cn0)={vdd/2} v(xdut.xb1.cn1)={vdd/2} v(xdut.xb1.cn2)={vdd/2} v(xdut.xb1.cn3)={vdd/2} v(xdut.xb1.cn4)={vdd/2} v(xdut.xb1.cn5)={vdd/2} v(xdut.xb1.cn6)={vdd/2} v(xdut.xb1.cn7)={vdd/2}
.ic v(xdut.xb2.cp0)={vdd/2} v(xdut.xb2.cp1)={vdd/2} v(xdut.xb2.cp2)={vdd/2} v(xdut.xb2.cp3)={vdd/2} v(xdut.xb2.cp4)={vdd/2} v(xdut.xb2.cp5)={vdd/2} v(xdut.xb2.cp6)={vdd/2} v(xdut.xb2.cp7)={vdd/2} v(xdut.xb2.cn0)={vdd/2} v(xdut.xb2.cn1)={vdd/2} v(xdut.xb2.cn2)={vdd/2} v(xdut.xb2.cn3)={vdd/2} v(xdut.xb2.cn4)={vdd/2} v(xdut.xb2.cn5)={vdd/2} v(xdut.xb2.cn6)={vdd/2} v(xdut.xb2.cn7)={vdd/2}
.ic v(xdut.xb3.cp0)={vdd/2} v(xdut.xb3.cp1)={vdd/2} v(xdut.xb3.cp2)={vdd/2} v(xdut.xb3.cp3)={vdd/2} v(xdut.xb3.cp4)={vdd/2} v(xdut.xb3.cp5)={vdd/2} v(xdut.xb3.cp6)={vdd/2} v(xdut.xb3.cp7)={vdd/2} v(xdut.xb3.cn0)={vdd/2} v(xdut.xb3.cn1)={vdd/2} v(xdut.xb3.cn2)={vdd/2} v(xdut.xb3.cn3)={vdd/2} v(xdut.xb3.cn4)={vdd/2} v(xdut.xb3.cn5)={vdd/2} v(xdut.xb3.cn6)={vdd/2} v(xdut.xb3.cn7)={vdd/2}
.ic v(xdut.xb4.cp0)={vdd/2} v(xdut.xb4.cp1)={vdd/2} v(xdut.xb4.cp2)={vdd/2} v(xdut.xb4.cp3)={vdd/2} v(xdut.xb4.cp4)={vdd/2} v(xdut.xb4.cp5)={vdd/2} v(xdut.xb4.cp6)={vdd/2} v(xdut.xb4.cp7)={vdd/2} v(xdut.xb4.cn0)={vdd/2} v(xdut.xb4.cn1)={vdd/2} v(xdut.xb4.cn2)={vdd/2} v(xdut.xb4.cn3)={vdd/2} v(xdut.xb4.cn4)={vdd/2} v(xdut.xb4.cn5)={vdd/2} v(xdut.xb4.cn6)={vdd/2} v(xdut.xb4.cn7)={vdd/2}
.ic v(xdut.xb5.cp0)={vdd/2} v(xdut.xb5.cp1)={vdd/2} v(xdut.xb5.cp2)={vdd/2} v(xdut.xb5.cp3)={vdd/2} v(xdut.xb5.cp4)={vdd/2} v(xdut.xb5.cp5)={vdd/2} v(xdut.xb5.cp6)={vdd/2} v(xdut.xb5.cp7)={vdd/2} v(xdut.xb5.cn0)={vdd/2} v(xdut.xb5.cn1)={vdd/2} v(xdut.xb5.cn2)={vdd/2} v(xdut.xb5.cn3)={vdd/2} v(xdut.xb5.cn4)={vdd/2} v(xdut.xb5.cn5)={vdd/2} v(xdut.xb5.cn6)={vdd/2} v(xdut.xb5.cn7)={vdd/2}
.ic v(xdut.xb6.cp0)={vdd/2} v(xdut.xb6.cp1)={vdd/2} v(xdut.xb6.cp2)={vdd/2} v(xdut.xb6.cp3)={vdd/2} v(xdut.xb6.cp4)={vdd/2} v(xdut.xb6.cp5)={vdd/2} v(xdut.xb6.cp6)={vdd/2} v(xdut.xb6.cp7)={vdd/2} v(xdut.xb6.cn0)={vdd/2} v(xdut.xb6.cn1)={vdd/2} v(xdut.xb6.cn2)={vdd/2} v(xdut.xb6.cn3)={vdd/2} v(xdut.xb6.cn4)={vdd/2} v(xdut.xb6.cn5)={vdd/2} v(xdut.xb6.cn6)={vdd/2} v(xdut.xb6.cn7)={vdd/2}
.ic v(xdut.xb7.cp0)={vdd/2} v(xdut.xb7.cp1)={vdd/2} v(xdut.xb7.cp2)={vdd/2} v(xdut.xb7.cp3)={vdd/2} v(xdut.xb7.cp4)={vdd/2} v(xdut.xb7.cp5)={vdd/2} v(xdut.xb7.cp6)={vdd/2} v(xdut.xb7.cp7)={vdd/2} v(xdut.xb7.cn0)={vdd/2} v(xdut.xb7.cn1)={vdd/2} v(xdut.xb7.cn2)={vdd/2} v(xdut.xb7.cn3)={vdd/2} v(xdut.xb7.cn4)={vdd/2} v(xdut.xb7.cn5)={vdd/2} v(xdut.xb7.cn6)={vdd/2} v(xdut.xb7.cn7)={vdd/2}

* The clocks start as at the end of slot 7, just before ph0 rises: e3 of
* path 6 and the write windows of paths 1 to 5 on. Left to the operating
* point, the latches sit half-way, every stage-3 tail conducts, and the
* summing nodes start 0.2 V low, which the driver's coupling then takes
* more than 100 ns to forget.
.ic v(xdut.xclk.eq0)={0} v(xdut.xclk.eqb0)={vdd} v(xdut.xclk.eq1)={0} v(xdut.xclk.eqb1)={vdd} v(xdut.xclk.eq2)={0} v(xdut.xclk.eqb2)={vdd} v(xdut.xclk.eq3)={0} v(xdut.xclk.eqb3)={vdd}
.ic v(xdut.xclk.eq4)={0} v(xdut.xclk.eqb4)={vdd} v(xdut.xclk.eq5)={0} v(xdut.xclk.eqb5)={vdd} v(xdut.xclk.eq6)={vdd} v(xdut.xclk.eqb6)={0} v(xdut.xclk.eq7)={0} v(xdut.xclk.eqb7)={vdd}
.ic v(xdut.xclk.wq0)={0} v(xdut.xclk.wqb0)={vdd} v(xdut.xclk.wq1)={vdd} v(xdut.xclk.wqb1)={0} v(xdut.xclk.wq2)={vdd} v(xdut.xclk.wqb2)={0} v(xdut.xclk.wq3)={vdd} v(xdut.xclk.wqb3)={0}
.ic v(xdut.xclk.wq4)={vdd} v(xdut.xclk.wqb4)={0} v(xdut.xclk.wq5)={vdd} v(xdut.xclk.wqb5)={0} v(xdut.xclk.wq6)={0} v(xdut.xclk.wqb6)={vdd} v(xdut.xclk.wq7)={0} v(xdut.xclk.wqb7)={vdd}

* The stage-3 gate sides of paths 0, 6 and 7, whose resets are off in
* that state, start at vb3 (0.82, 0.76 and 0.70 V at ss_cold, tt and
* ff_hot) rather than wherever the operating point leaves a floating
* node. Their first reset sets them exactly.
.param gate_cm = {1.32 - 0.31 * vdd}
.ic v(xdut.xrec.gp0)={gate_cm} v(xdut.xrec.gn0)={gate_cm} v(xdut.xrec.gp6)={gate_cm} v(xdut.xrec.gn6)={gate_cm} v(xdut.xrec.gp7)={gate_cm} v(xdut.xrec.gn7)={gate_cm}
