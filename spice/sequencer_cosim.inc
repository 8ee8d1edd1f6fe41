* ------------------------------------------------------------------
* sequencer_cosim.inc: sequencer logic in Icarus through d_cosim
* ------------------------------------------------------------------

* Decks .include this file through $ROOT, and the selects swing from 0 to
* {vdd}. `make sequencer` builds the Icarus image that it loads.
* A second instance in the same deck crashes ngspice 45, so a deck holds one.

.subckt sequencer
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rst_n code0 code1 code2 code3
+ selw0 selw1 selw2 selw3 selw4 selw5 selw6 selw7 selw8 selw9 selw10 selw11 selw12 selw13 selw14 selw15
+ selw16 selw17 selw18 selw19 selw20 selw21 selw22 selw23 selw24 selw25 selw26 selw27 selw28 selw29 selw30 selw31
+ selw32 selw33 selw34 selw35 selw36 selw37 selw38 selw39 selw40 selw41 selw42 selw43 selw44 selw45 selw46 selw47
+ selw48 selw49 selw50 selw51 selw52 selw53 selw54 selw55 selw56 selw57 selw58 selw59 selw60 selw61 selw62 selw63
+ selr0 selr1 selr2 selr3 selr4 selr5 selr6 selr7 selr8 selr9 selr10 selr11 selr12 selr13 selr14 selr15
+ selr16 selr17 selr18 selr19 selr20 selr21 selr22 selr23 selr24 selr25 selr26 selr27 selr28 selr29 selr30 selr31
+ selr32 selr33 selr34 selr35 selr36 selr37 selr38 selr39 selr40 selr41 selr42 selr43 selr44 selr45 selr46 selr47
+ selr48 selr49 selr50 selr51 selr52 selr53 selr54 selr55 selr56 selr57 selr58 selr59 selr60 selr61 selr62 selr63

* input bridges, switching at mid-supply
AIN
+ [code3 code2 code1 code0 rst_n ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0]
+ [d_code3 d_code2 d_code1 d_code0 d_rst_n d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0]
+ sequencer_in

* logic, bit order as in rtl/sequencer_cosim.sv
ALOGIC
+ [d_code3 d_code2 d_code1 d_code0 d_rst_n d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0]
+ [d_selr63 d_selr62 d_selr61 d_selr60 d_selr59 d_selr58 d_selr57 d_selr56 d_selr55 d_selr54 d_selr53 d_selr52 d_selr51 d_selr50 d_selr49 d_selr48
+ d_selr47 d_selr46 d_selr45 d_selr44 d_selr43 d_selr42 d_selr41 d_selr40 d_selr39 d_selr38 d_selr37 d_selr36 d_selr35 d_selr34 d_selr33 d_selr32
+ d_selr31 d_selr30 d_selr29 d_selr28 d_selr27 d_selr26 d_selr25 d_selr24 d_selr23 d_selr22 d_selr21 d_selr20 d_selr19 d_selr18 d_selr17 d_selr16
+ d_selr15 d_selr14 d_selr13 d_selr12 d_selr11 d_selr10 d_selr9 d_selr8 d_selr7 d_selr6 d_selr5 d_selr4 d_selr3 d_selr2 d_selr1 d_selr0
+ d_selw63 d_selw62 d_selw61 d_selw60 d_selw59 d_selw58 d_selw57 d_selw56 d_selw55 d_selw54 d_selw53 d_selw52 d_selw51 d_selw50 d_selw49 d_selw48
+ d_selw47 d_selw46 d_selw45 d_selw44 d_selw43 d_selw42 d_selw41 d_selw40 d_selw39 d_selw38 d_selw37 d_selw36 d_selw35 d_selw34 d_selw33 d_selw32
+ d_selw31 d_selw30 d_selw29 d_selw28 d_selw27 d_selw26 d_selw25 d_selw24 d_selw23 d_selw22 d_selw21 d_selw20 d_selw19 d_selw18 d_selw17 d_selw16
+ d_selw15 d_selw14 d_selw13 d_selw12 d_selw11 d_selw10 d_selw9 d_selw8 d_selw7 d_selw6 d_selw5 d_selw4 d_selw3 d_selw2 d_selw1 d_selw0]
+ sequencer_logic

* output bridges
AOUTW
+ [d_selw0 d_selw1 d_selw2 d_selw3 d_selw4 d_selw5 d_selw6 d_selw7 d_selw8 d_selw9 d_selw10 d_selw11 d_selw12 d_selw13 d_selw14 d_selw15
+ d_selw16 d_selw17 d_selw18 d_selw19 d_selw20 d_selw21 d_selw22 d_selw23 d_selw24 d_selw25 d_selw26 d_selw27 d_selw28 d_selw29 d_selw30 d_selw31
+ d_selw32 d_selw33 d_selw34 d_selw35 d_selw36 d_selw37 d_selw38 d_selw39 d_selw40 d_selw41 d_selw42 d_selw43 d_selw44 d_selw45 d_selw46 d_selw47
+ d_selw48 d_selw49 d_selw50 d_selw51 d_selw52 d_selw53 d_selw54 d_selw55 d_selw56 d_selw57 d_selw58 d_selw59 d_selw60 d_selw61 d_selw62 d_selw63]
+ [selw0 selw1 selw2 selw3 selw4 selw5 selw6 selw7 selw8 selw9 selw10 selw11 selw12 selw13 selw14 selw15
+ selw16 selw17 selw18 selw19 selw20 selw21 selw22 selw23 selw24 selw25 selw26 selw27 selw28 selw29 selw30 selw31
+ selw32 selw33 selw34 selw35 selw36 selw37 selw38 selw39 selw40 selw41 selw42 selw43 selw44 selw45 selw46 selw47
+ selw48 selw49 selw50 selw51 selw52 selw53 selw54 selw55 selw56 selw57 selw58 selw59 selw60 selw61 selw62 selw63]
+ sequencer_out
AOUTR
+ [d_selr0 d_selr1 d_selr2 d_selr3 d_selr4 d_selr5 d_selr6 d_selr7 d_selr8 d_selr9 d_selr10 d_selr11 d_selr12 d_selr13 d_selr14 d_selr15
+ d_selr16 d_selr17 d_selr18 d_selr19 d_selr20 d_selr21 d_selr22 d_selr23 d_selr24 d_selr25 d_selr26 d_selr27 d_selr28 d_selr29 d_selr30 d_selr31
+ d_selr32 d_selr33 d_selr34 d_selr35 d_selr36 d_selr37 d_selr38 d_selr39 d_selr40 d_selr41 d_selr42 d_selr43 d_selr44 d_selr45 d_selr46 d_selr47
+ d_selr48 d_selr49 d_selr50 d_selr51 d_selr52 d_selr53 d_selr54 d_selr55 d_selr56 d_selr57 d_selr58 d_selr59 d_selr60 d_selr61 d_selr62 d_selr63]
+ [selr0 selr1 selr2 selr3 selr4 selr5 selr6 selr7 selr8 selr9 selr10 selr11 selr12 selr13 selr14 selr15
+ selr16 selr17 selr18 selr19 selr20 selr21 selr22 selr23 selr24 selr25 selr26 selr27 selr28 selr29 selr30 selr31
+ selr32 selr33 selr34 selr35 selr36 selr37 selr38 selr39 selr40 selr41 selr42 selr43 selr44 selr45 selr46 selr47
+ selr48 selr49 selr50 selr51 selr52 selr53 selr54 selr55 selr56 selr57 selr58 selr59 selr60 selr61 selr62 selr63]
+ sequencer_out

* XSPICE defaults every delay and edge to 1 ns, so each is set here.
.model sequencer_in    adc_bridge in_low={vdd/2} in_high={vdd/2}
+                      rise_delay=10p fall_delay=10p
.model sequencer_logic d_cosim    simulation="ivlng" delay=100p
+                      sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]
.model sequencer_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                      t_rise=300p t_fall=300p

.ends sequencer
