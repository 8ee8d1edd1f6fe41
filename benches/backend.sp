tiller-tap back-end bench: recombiner and driver on the real clocks

* ------------------------------------------------------------------
* backend.sp: stage-3 handover and driver common mode
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* supply, bias and phases
* ------------------------------------------------------------------
vsup  vsup  0      {vdd}
iib   vsup  ibias  20u

* phases through 50 ohm, 50 ps edges, 2.4 ns high
vph0  phs0  0      pulse(0 {vdd} 0n    50p 50p 2.35n 20n)
rph0  phs0  ph0    50
vph1  phs1  0      pulse(0 {vdd} 2.5n  50p 50p 2.35n 20n)
rph1  phs1  ph1    50
vph2  phs2  0      pulse(0 {vdd} 5n    50p 50p 2.35n 20n)
rph2  phs2  ph2    50
vph3  phs3  0      pulse(0 {vdd} 7.5n  50p 50p 2.35n 20n)
rph3  phs3  ph3    50
vph4  phs4  0      pulse(0 {vdd} 10n   50p 50p 2.35n 20n)
rph4  phs4  ph4    50
vph5  phs5  0      pulse(0 {vdd} 12.5n 50p 50p 2.35n 20n)
rph5  phs5  ph5    50
vph6  phs6  0      pulse(0 {vdd} 15n   50p 50p 2.35n 20n)
rph6  phs6  ph6    50
vph7  phs7  0      pulse(0 {vdd} 17.5n 50p 50p 2.35n 20n)
rph7  phs7  ph7    50

* ------------------------------------------------------------------
* bias, reference and clocks
* ------------------------------------------------------------------
xbias ibias vbn vbp vsup 0 bias
xvref vm vm vsup 0 vref

xclk
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ sck0 sck1 sck2 sck3 sck4 sck5 sck6 sck7
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ e3b_0 e3b_1 e3b_2 e3b_3 e3b_4 e3b_5 e3b_6 e3b_7
+ ww0 ww1 ww2 ww3 ww4 ww5 ww6 ww7
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7
+ vsup 0 clocks
cwe0  e3_0  0      20f
cwe1  e3_1  0      20f
cwe2  e3_2  0      20f
cwe3  e3_3  0      20f
cwe4  e3_4  0      20f
cwe5  e3_5  0      20f
cwe6  e3_6  0      20f
cwe7  e3_7  0      20f

* ------------------------------------------------------------------
* read nodes, 20 mV differential about vm while read
* ------------------------------------------------------------------

* Each read node rests at vm while ww_x is high and carries +-10 mV
* while wr_x is high, through the 800 ohm and 250 fF of a bank's read
* node. The step rises 0.5 ns after ph[x+7] rises, once wr_x is up, and
* falls 0.3 ns after ph[x+2] rises, once e3_x is off, as a bank read does.

vrsp0 rsp0  vm     pulse(0  10m 18n 100p 100p 7.2n 20n)
vrsn0 rsn0  vm     pulse(0 -10m 18n 100p 100p 7.2n 20n)
rrdp0 rsp0  rdp0  800
rrdn0 rsn0  rdn0  800
crdp0 rdp0  0      250f
crdn0 rdn0  0      250f
vrsp1 rsp1  vm     pulse(0  10m 0.5n 100p 100p 7.2n 20n)
vrsn1 rsn1  vm     pulse(0 -10m 0.5n 100p 100p 7.2n 20n)
rrdp1 rsp1  rdp1  800
rrdn1 rsn1  rdn1  800
crdp1 rdp1  0      250f
crdn1 rdn1  0      250f
vrsp2 rsp2  vm     pulse(0  10m 3n 100p 100p 7.2n 20n)
vrsn2 rsn2  vm     pulse(0 -10m 3n 100p 100p 7.2n 20n)
rrdp2 rsp2  rdp2  800
rrdn2 rsn2  rdn2  800
crdp2 rdp2  0      250f
crdn2 rdn2  0      250f
vrsp3 rsp3  vm     pulse(0  10m 5.5n 100p 100p 7.2n 20n)
vrsn3 rsn3  vm     pulse(0 -10m 5.5n 100p 100p 7.2n 20n)
rrdp3 rsp3  rdp3  800
rrdn3 rsn3  rdn3  800
crdp3 rdp3  0      250f
crdn3 rdn3  0      250f
vrsp4 rsp4  vm     pulse(0  10m 8n 100p 100p 7.2n 20n)
vrsn4 rsn4  vm     pulse(0 -10m 8n 100p 100p 7.2n 20n)
rrdp4 rsp4  rdp4  800
rrdn4 rsn4  rdn4  800
crdp4 rdp4  0      250f
crdn4 rdn4  0      250f
vrsp5 rsp5  vm     pulse(0  10m 10.5n 100p 100p 7.2n 20n)
vrsn5 rsn5  vm     pulse(0 -10m 10.5n 100p 100p 7.2n 20n)
rrdp5 rsp5  rdp5  800
rrdn5 rsn5  rdn5  800
crdp5 rdp5  0      250f
crdn5 rdn5  0      250f
vrsp6 rsp6  vm     pulse(0  10m 13n 100p 100p 7.2n 20n)
vrsn6 rsn6  vm     pulse(0 -10m 13n 100p 100p 7.2n 20n)
rrdp6 rsp6  rdp6  800
rrdn6 rsn6  rdn6  800
crdp6 rdp6  0      250f
crdn6 rdn6  0      250f
vrsp7 rsp7  vm     pulse(0  10m 15.5n 100p 100p 7.2n 20n)
vrsn7 rsn7  vm     pulse(0 -10m 15.5n 100p 100p 7.2n 20n)
rrdp7 rsp7  rdp7  800
rrdn7 rsn7  rdn7  800
crdp7 rdp7  0      250f
crdn7 rdn7  0      250f

* ------------------------------------------------------------------
* recombiner, driver and loads
* ------------------------------------------------------------------
xrec
+ rdp0 rdp1 rdp2 rdp3 rdp4 rdp5 rdp6 rdp7
+ rdn0 rdn1 rdn2 rdn3 rdn4 rdn5 rdn6 rdn7
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ e3b_0 e3b_1 e3b_2 e3b_3 e3b_4 e3b_5 e3b_6 e3b_7
+ ww0 ww1 ww2 ww3 ww4 ww5 ww6 ww7
+ sump sumn vbp vsup 0 recombiner
xdrv  sump sumn outp outn vsup 0 vbn cm cm driver
copp  outp  0      1p
ropp  outp  0      2k
conn  outn  0      1p
ronn  outn  0      2k

* static reference, path 0 on whenever it is not in reset
* The driver is AC coupled and passes no DC difference, so the static
* and clocked cases are compared at the summing nodes. The static path is
* reset by ww0 and read from its own copy of path 0's read steps, so it
* differs from the clocked path 0 only in its enable, which is wr0: its
* drain must be on its reset source while ww0 is high, so it drives its
* summing nodes through slots 7, 0 and 1, and is measured in slot 1.
* Paths 1 to 7 sit in reset (ww high, e3 and e3b low).
rstp  rsp0  strp   800
rstn  rsn0  strn   800
cstp  strp  0      250f
cstn  strn  0      250f
xstat
+ strp vm vm vm vm vm vm vm
+ strn vm vm vm vm vm vm vm
+ wr0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ ww0 vsup vsup vsup vsup vsup vsup vsup
+ statp statn vbp vsup 0 recombiner

* ------------------------------------------------------------------
* stage gains at f0
* ------------------------------------------------------------------

* A bank reads cap 0 into path 0 of a recombiner that drives its own
* driver and loads; the driver has a supply branch of its own. The cap
* nodes are held at vm and driven from there. The gate sides of the
* coupling caps return to vb3 through 1 Gohm, which stands for the reset
* and sets their operating point; at f0 it is an open circuit. Paths 1
* to 7 sit in reset (ww high, e3 and e3b low).
vdrv  vsup  vdrv   0
vbk   vsup  vbk    0
xg    vm vm
+ 0 0 0 0 0 0 0 0
+ vsup 0 0 0 0 0 0 0
+ 0 vsup vsup vsup vsup vsup vsup vsup
+ grdp grdn grdp grdn vbk 0 bank
vgcp  xg.cp0 vm    dc 0 ac 0.5
vgcn  xg.cn0 vm    dc 0 ac 0.5 180
vgc1p xg.cp1 vm    0
vgc1n xg.cn1 vm    0
vgc2p xg.cp2 vm    0
vgc2n xg.cn2 vm    0
vgc3p xg.cp3 vm    0
vgc3n xg.cn3 vm    0
vgc4p xg.cp4 vm    0
vgc4n xg.cn4 vm    0
vgc5p xg.cp5 vm    0
vgc5n xg.cn5 vm    0
vgc6p xg.cp6 vm    0
vgc6n xg.cn6 vm    0
vgc7p xg.cp7 vm    0
vgc7n xg.cn7 vm    0
xgrec
+ grdp vm vm vm vm vm vm vm
+ grdn vm vm vm vm vm vm vm
+ vsup 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 vsup vsup vsup vsup vsup vsup vsup
+ gsump gsumn vbp vsup 0 recombiner
rggp  xgrec.gp0 xgrec.vb3 1g
rggn  xgrec.gn0 xgrec.vb3 1g
xgdrv gsump gsumn goutp goutn vdrv 0 vbn gcm gcm driver
cgop  goutp 0      1p
rgop  goutp 0      2k
cgon  goutn 0      1p
rgon  goutn 0      2k

* ------------------------------------------------------------------
* starting state
* ------------------------------------------------------------------

* The latches start as in slot 7, with path 6 driving, so the driver's
* coupling caps start near their clocked charge.
.ic v(xclk.eq0)=0 v(xclk.eqb0)={vdd} v(xclk.eq1)=0 v(xclk.eqb1)={vdd} v(xclk.eq2)=0 v(xclk.eqb2)={vdd} v(xclk.eq3)=0 v(xclk.eqb3)={vdd} v(xclk.eq4)=0 v(xclk.eqb4)={vdd} v(xclk.eq5)=0 v(xclk.eqb5)={vdd} v(xclk.eq6)={vdd} v(xclk.eqb6)=0 v(xclk.eq7)=0 v(xclk.eqb7)={vdd}
.ic v(xclk.wq0)=0 v(xclk.wqb0)={vdd} v(xclk.wq1)={vdd} v(xclk.wqb1)=0 v(xclk.wq2)={vdd} v(xclk.wqb2)=0 v(xclk.wq3)={vdd} v(xclk.wqb3)=0 v(xclk.wq4)={vdd} v(xclk.wqb4)=0 v(xclk.wq5)={vdd} v(xclk.wqb5)=0 v(xclk.wq6)=0 v(xclk.wqb6)={vdd} v(xclk.wq7)=0 v(xclk.wqb7)={vdd}
* Paths 6, 7 and 0 are reading at the start, so the gate sides of their
* coupling caps start as read, 18 mV apart about vb3, which is 0.82, 0.76
* and 0.70 V at ss_cold, tt and ff_hot. From a zero difference the
* driver's 3 pF couplings took more than 100 ns to charge.
.param gate_cm = {1.32 - 0.31 * vdd}
.ic v(xrec.gp0)={gate_cm + 0.009} v(xrec.gn0)={gate_cm - 0.009} v(xrec.gp6)={gate_cm + 0.009} v(xrec.gn6)={gate_cm - 0.009} v(xrec.gp7)={gate_cm + 0.009} v(xrec.gn7)={gate_cm - 0.009} v(xstat.gp0)={gate_cm + 0.009} v(xstat.gn0)={gate_cm - 0.009}

* ------------------------------------------------------------------
* analyses
* ------------------------------------------------------------------
.option klu
.control
set num_threads=1

* stage currents and gains at f0
op
let vm_v = v(vm)
let vb3_v = v(xgrec.vb3)
* The bank's supply carries cap 0's inverter and the load on each side,
* all at the trip point, so one inverter takes a quarter of it. Device
* currents of the bank cannot be probed once it is extracted.
let id_stage2_ua = i(vbk) * 0.25e6
let stage3_half_ua = @m.xgrec.xap0.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let stage3_tail_ua = stage3_half_ua + @m.xgrec.xan0.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let stage3_tail_v = v(xgrec.t0)
let driver_ma = i(vdrv) * 1e3
echo "vm_v = $&vm_v"
echo "vb3_v = $&vb3_v"
echo "id_stage2_ua = $&id_stage2_ua"
echo "stage3_tail_ua = $&stage3_tail_ua"
echo "stage3_tail_v = $&stage3_tail_v"
echo "driver_ma = $&driver_ma"
ac lin 1 101.5625meg 101.5625meg
let gain_stage2_db = db((v(grdp) - v(grdn)) / (v(xg.cp0) - v(xg.cn0)))
let gain_coupling_db = db((v(xgrec.gp0) - v(xgrec.gn0)) / (v(grdp) - v(grdn)))
let gain_stage3_db = db((v(goutp) - v(goutn)) / (v(grdp) - v(grdn)))
echo "gain_stage2_db = $&gain_stage2_db"
echo "gain_coupling_db = $&gain_coupling_db"
echo "gain_stage3_db = $&gain_stage3_db"

* clocked handover, frames 2 to 4, and the static reference
* Frames 27 to 29 of a 600 ns run at tt and ss_cold moved out_cm_v by
* under 1 mV and slot_error_pct by under 0.6 points from these.
save v(sump) v(sumn) v(outp) v(outn) v(statp) v(statn)
tran 50p 100n
let sum_diff = (v(sump) - v(sumn)) * 1e3
let sum_cm = (v(sump) + v(sumn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let stat_diff = (v(statp) - v(statn)) * 1e3
* static value, in the slot that path 0 drives, frames 2 to 4
let static_total = 0
let frame = 2
while frame < 5
  let slot_start = 20e-9 * frame + 2.5e-9
  let slot_end = slot_start + 2.5e-9
  meas tran static_avg avg stat_diff from = $&slot_start to = $&slot_end
  let static_total = static_total + static_avg
  let frame = frame + 1
end
let static_sum_mv = static_total / 3
echo "static_sum_mv = $&static_sum_mv"
set static_text = "$&static_sum_mv"

* common mode and its 400 MHz ripple
meas tran out_cm_v avg out_cm from = 40n to = 100n
meas tran out_cm_min min out_cm from = 40n to = 100n
meas tran out_cm_max max out_cm from = 40n to = 100n
let cm_ripple_mv = (out_cm_max - out_cm_min) * 1e3
meas tran sum_cm_v avg sum_cm from = 40n to = 100n
meas tran sum_cm_min min sum_cm from = 40n to = 100n
meas tran sum_cm_max max sum_cm from = 40n to = 100n
let sum_ripple_mv = (sum_cm_max - sum_cm_min) * 1e3
echo "cm_ripple_mv = $&cm_ripple_mv"
echo "sum_ripple_mv = $&sum_ripple_mv"

* slot averages against the static value, worst slot
let total = 0
let slot_error_pct = 0
let slot = 0
while slot < 8
  let slot_sum = 0
  let frame = 2
  while frame < 5
    let slot_start = 20e-9 * frame + 2.5e-9 * slot
    let slot_end = slot_start + 2.5e-9
    meas tran slot_avg avg sum_diff from = $&slot_start to = $&slot_end
    let slot_sum = slot_sum + slot_avg
    let frame = frame + 1
  end
  let slot_mean = slot_sum / 3
  let total = total + slot_mean
  let error = 100 * abs(slot_mean - $static_text) / abs($static_text)
  if error > slot_error_pct
    let slot_error_pct = error
  end
  let slot = slot + 1
end
let dynamic_sum_mv = total / 8
echo "dynamic_sum_mv = $&dynamic_sum_mv"
echo "slot_error_pct = $&slot_error_pct"
.endc
.end
