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
* read nodes, 20 mV differential about vm
* ------------------------------------------------------------------
vrdp  rdp   vm     dc  10m
vrdn  rdn   vm     dc -10m

* ------------------------------------------------------------------
* recombiner, driver and loads
* ------------------------------------------------------------------
xrec
+ rdp rdp rdp rdp rdp rdp rdp rdp
+ rdn rdn rdn rdn rdn rdn rdn rdn
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ e3b_0 e3b_1 e3b_2 e3b_3 e3b_4 e3b_5 e3b_6 e3b_7
+ sump sumn vbn vsup 0 recombiner
xdrv  sump sumn outp outn vsup 0 vbn cm cm driver
copp  outp  0      1p
ropp  outp  0      2k
conn  outn  0      1p
ronn  outn  0      2k

* static reference, path 0 held on with the clocks stopped
* The driver is AC coupled and passes no DC difference, so the static
* and clocked cases are compared at the summing nodes.
xstat
+ rdp rdp rdp rdp rdp rdp rdp rdp
+ rdn rdn rdn rdn rdn rdn rdn rdn
+ vsup 0 0 0 0 0 0 0
+ 0 vsup vsup vsup vsup vsup vsup vsup
+ statp statn vbn vsup 0 recombiner

* ------------------------------------------------------------------
* starting state
* ------------------------------------------------------------------

* The latches start as in slot 7, with path 6 driving, so the driver's
* coupling caps start near their clocked charge.
.ic v(xclk.eq0)=0 v(xclk.eqb0)={vdd} v(xclk.eq1)=0 v(xclk.eqb1)={vdd} v(xclk.eq2)=0 v(xclk.eqb2)={vdd} v(xclk.eq3)=0 v(xclk.eqb3)={vdd} v(xclk.eq4)=0 v(xclk.eqb4)={vdd} v(xclk.eq5)=0 v(xclk.eqb5)={vdd} v(xclk.eq6)={vdd} v(xclk.eqb6)=0 v(xclk.eq7)=0 v(xclk.eqb7)={vdd}
.ic v(xclk.wq0)=0 v(xclk.wqb0)={vdd} v(xclk.wq1)={vdd} v(xclk.wqb1)=0 v(xclk.wq2)={vdd} v(xclk.wqb2)=0 v(xclk.wq3)={vdd} v(xclk.wqb3)=0 v(xclk.wq4)={vdd} v(xclk.wqb4)=0 v(xclk.wq5)={vdd} v(xclk.wqb5)=0 v(xclk.wq6)=0 v(xclk.wqb6)={vdd} v(xclk.wq7)=0 v(xclk.wqb7)={vdd}

* ------------------------------------------------------------------
* analyses
* ------------------------------------------------------------------
.option klu
.control
set num_threads=1

* static reference
op
let static_sum_mv = (v(statp) - v(statn)) * 1e3
echo "static_sum_mv = $&static_sum_mv"
set static_text = "$&static_sum_mv"

* clocked handover, frames 2 to 4
* Frames 27 to 29 of a 600 ns run at tt and ss_cold moved out_cm_v by
* under 1 mV and slot_error_pct by under 0.6 points from these.
save v(sump) v(sumn) v(outp) v(outn)
tran 50p 100n
let sum_diff = (v(sump) - v(sumn)) * 1e3
let sum_cm = (v(sump) + v(sumn)) / 2
let out_cm = (v(outp) + v(outn)) / 2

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
