tiller-tap front-end bench: input buffer, samplers and stage-2 write

* ------------------------------------------------------------------
* frontend.sp: input buffer, samplers and bank writes
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* supply, bias and phases
* ------------------------------------------------------------------

* The input buffer has its own supply branch, to read its current.
vsup  vsup  0      {vdd}
vbuf  vsup  vbuf   0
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
* input, 200 mVpp differential at 120 MHz
* ------------------------------------------------------------------

* The tone starts at zero phase. Every frame-to-frame step of a held
* sample is then at least 0.3 of the largest, so no write step that
* the residue is divided by is near zero.
vsp   sp    0      dc 0.9 ac 0.5     sin(0.9  0.05 120meg)
vsn   sn    0      dc 0.9 ac 0.5 180 sin(0.9 -0.05 120meg)
rsp   sp    inp    50
rsn   sn    inn    50

* ------------------------------------------------------------------
* bias, reference, input buffer and clocks
* ------------------------------------------------------------------
xbias ibias vbn vbp vsup 0 bias
xvref vm vm vsup 0 vref
xin   inp inn bp bn vm vbn vbp vbuf 0 input_buffer
cwbp  bp    0      60f
cwbn  bn    0      60f

* test current for the output resistance, off but in its own AC run
ibp   0     bp     dc 0 ac 0

xclk
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ sck0 sck1 sck2 sck3 sck4 sck5 sck6 sck7
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ e3b_0 e3b_1 e3b_2 e3b_3 e3b_4 e3b_5 e3b_6 e3b_7
+ ww0 ww1 ww2 ww3 ww4 ww5 ww6 ww7
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7
+ vsup 0 clocks

* ------------------------------------------------------------------
* samplers and banks
* ------------------------------------------------------------------

* Cap 0 of every path is selected for write and read and the other
* caps stay idle. The windows from the clocks do the gating.

* path 0
xs0   bp bn sck0 s1p0 s1n0 vsup 0 sampler
cws0  sck0 0 20f
xd0
+ vsup 0 0 0 0 0 0 0
+ vsup 0 0 0 0 0 0 0
+ ww0 wr0
+ pi0_0 pi0_1 pi0_2 pi0_3 pi0_4 pi0_5 pi0_6 pi0_7
+ po0_0 po0_1 po0_2 po0_3 po0_4 po0_5 po0_6 po0_7
+ pob0_0 pob0_1 pob0_2 pob0_3 pob0_4 pob0_5 pob0_6 pob0_7
+ vsup 0 bank_drive
xb0
+ s1p0 s1n0
+ pi0_0 pi0_1 pi0_2 pi0_3 pi0_4 pi0_5 pi0_6 pi0_7
+ po0_0 po0_1 po0_2 po0_3 po0_4 po0_5 po0_6 po0_7
+ pob0_0 pob0_1 pob0_2 pob0_3 pob0_4 pob0_5 pob0_6 pob0_7
+ rdp0 rdn0 rdp0 rdn0 vsup 0 bank

* path 1
xs1   bp bn sck1 s1p1 s1n1 vsup 0 sampler
cws1  sck1 0 20f
xd1
+ vsup 0 0 0 0 0 0 0
+ vsup 0 0 0 0 0 0 0
+ ww1 wr1
+ pi1_0 pi1_1 pi1_2 pi1_3 pi1_4 pi1_5 pi1_6 pi1_7
+ po1_0 po1_1 po1_2 po1_3 po1_4 po1_5 po1_6 po1_7
+ pob1_0 pob1_1 pob1_2 pob1_3 pob1_4 pob1_5 pob1_6 pob1_7
+ vsup 0 bank_drive
xb1
+ s1p1 s1n1
+ pi1_0 pi1_1 pi1_2 pi1_3 pi1_4 pi1_5 pi1_6 pi1_7
+ po1_0 po1_1 po1_2 po1_3 po1_4 po1_5 po1_6 po1_7
+ pob1_0 pob1_1 pob1_2 pob1_3 pob1_4 pob1_5 pob1_6 pob1_7
+ rdp1 rdn1 rdp1 rdn1 vsup 0 bank

* path 2
xs2   bp bn sck2 s1p2 s1n2 vsup 0 sampler
cws2  sck2 0 20f
xd2
+ vsup 0 0 0 0 0 0 0
+ vsup 0 0 0 0 0 0 0
+ ww2 wr2
+ pi2_0 pi2_1 pi2_2 pi2_3 pi2_4 pi2_5 pi2_6 pi2_7
+ po2_0 po2_1 po2_2 po2_3 po2_4 po2_5 po2_6 po2_7
+ pob2_0 pob2_1 pob2_2 pob2_3 pob2_4 pob2_5 pob2_6 pob2_7
+ vsup 0 bank_drive
xb2
+ s1p2 s1n2
+ pi2_0 pi2_1 pi2_2 pi2_3 pi2_4 pi2_5 pi2_6 pi2_7
+ po2_0 po2_1 po2_2 po2_3 po2_4 po2_5 po2_6 po2_7
+ pob2_0 pob2_1 pob2_2 pob2_3 pob2_4 pob2_5 pob2_6 pob2_7
+ rdp2 rdn2 rdp2 rdn2 vsup 0 bank

* path 3
xs3   bp bn sck3 s1p3 s1n3 vsup 0 sampler
cws3  sck3 0 20f
xd3
+ vsup 0 0 0 0 0 0 0
+ vsup 0 0 0 0 0 0 0
+ ww3 wr3
+ pi3_0 pi3_1 pi3_2 pi3_3 pi3_4 pi3_5 pi3_6 pi3_7
+ po3_0 po3_1 po3_2 po3_3 po3_4 po3_5 po3_6 po3_7
+ pob3_0 pob3_1 pob3_2 pob3_3 pob3_4 pob3_5 pob3_6 pob3_7
+ vsup 0 bank_drive
xb3
+ s1p3 s1n3
+ pi3_0 pi3_1 pi3_2 pi3_3 pi3_4 pi3_5 pi3_6 pi3_7
+ po3_0 po3_1 po3_2 po3_3 po3_4 po3_5 po3_6 po3_7
+ pob3_0 pob3_1 pob3_2 pob3_3 pob3_4 pob3_5 pob3_6 pob3_7
+ rdp3 rdn3 rdp3 rdn3 vsup 0 bank

* path 4
xs4   bp bn sck4 s1p4 s1n4 vsup 0 sampler
cws4  sck4 0 20f
xd4
+ vsup 0 0 0 0 0 0 0
+ vsup 0 0 0 0 0 0 0
+ ww4 wr4
+ pi4_0 pi4_1 pi4_2 pi4_3 pi4_4 pi4_5 pi4_6 pi4_7
+ po4_0 po4_1 po4_2 po4_3 po4_4 po4_5 po4_6 po4_7
+ pob4_0 pob4_1 pob4_2 pob4_3 pob4_4 pob4_5 pob4_6 pob4_7
+ vsup 0 bank_drive
xb4
+ s1p4 s1n4
+ pi4_0 pi4_1 pi4_2 pi4_3 pi4_4 pi4_5 pi4_6 pi4_7
+ po4_0 po4_1 po4_2 po4_3 po4_4 po4_5 po4_6 po4_7
+ pob4_0 pob4_1 pob4_2 pob4_3 pob4_4 pob4_5 pob4_6 pob4_7
+ rdp4 rdn4 rdp4 rdn4 vsup 0 bank

* path 5
xs5   bp bn sck5 s1p5 s1n5 vsup 0 sampler
cws5  sck5 0 20f
xd5
+ vsup 0 0 0 0 0 0 0
+ vsup 0 0 0 0 0 0 0
+ ww5 wr5
+ pi5_0 pi5_1 pi5_2 pi5_3 pi5_4 pi5_5 pi5_6 pi5_7
+ po5_0 po5_1 po5_2 po5_3 po5_4 po5_5 po5_6 po5_7
+ pob5_0 pob5_1 pob5_2 pob5_3 pob5_4 pob5_5 pob5_6 pob5_7
+ vsup 0 bank_drive
xb5
+ s1p5 s1n5
+ pi5_0 pi5_1 pi5_2 pi5_3 pi5_4 pi5_5 pi5_6 pi5_7
+ po5_0 po5_1 po5_2 po5_3 po5_4 po5_5 po5_6 po5_7
+ pob5_0 pob5_1 pob5_2 pob5_3 pob5_4 pob5_5 pob5_6 pob5_7
+ rdp5 rdn5 rdp5 rdn5 vsup 0 bank

* path 6
xs6   bp bn sck6 s1p6 s1n6 vsup 0 sampler
cws6  sck6 0 20f
xd6
+ vsup 0 0 0 0 0 0 0
+ vsup 0 0 0 0 0 0 0
+ ww6 wr6
+ pi6_0 pi6_1 pi6_2 pi6_3 pi6_4 pi6_5 pi6_6 pi6_7
+ po6_0 po6_1 po6_2 po6_3 po6_4 po6_5 po6_6 po6_7
+ pob6_0 pob6_1 pob6_2 pob6_3 pob6_4 pob6_5 pob6_6 pob6_7
+ vsup 0 bank_drive
xb6
+ s1p6 s1n6
+ pi6_0 pi6_1 pi6_2 pi6_3 pi6_4 pi6_5 pi6_6 pi6_7
+ po6_0 po6_1 po6_2 po6_3 po6_4 po6_5 po6_6 po6_7
+ pob6_0 pob6_1 pob6_2 pob6_3 pob6_4 pob6_5 pob6_6 pob6_7
+ rdp6 rdn6 rdp6 rdn6 vsup 0 bank

* path 7
xs7   bp bn sck7 s1p7 s1n7 vsup 0 sampler
cws7  sck7 0 20f
xd7
+ vsup 0 0 0 0 0 0 0
+ vsup 0 0 0 0 0 0 0
+ ww7 wr7
+ pi7_0 pi7_1 pi7_2 pi7_3 pi7_4 pi7_5 pi7_6 pi7_7
+ po7_0 po7_1 po7_2 po7_3 po7_4 po7_5 po7_6 po7_7
+ pob7_0 pob7_1 pob7_2 pob7_3 pob7_4 pob7_5 pob7_6 pob7_7
+ vsup 0 bank_drive
xb7
+ s1p7 s1n7
+ pi7_0 pi7_1 pi7_2 pi7_3 pi7_4 pi7_5 pi7_6 pi7_7
+ po7_0 po7_1 po7_2 po7_3 po7_4 po7_5 po7_6 po7_7
+ pob7_0 pob7_1 pob7_2 pob7_3 pob7_4 pob7_5 pob7_6 pob7_7
+ rdp7 rdn7 rdp7 rdn7 vsup 0 bank
* ------------------------------------------------------------------
* starting state
* ------------------------------------------------------------------

* The hold nodes and bank caps float at the operating point, which
* leaves them near ground. They start at mid-supply, as if written
* with no input, and the latches start as in slot 7.
.ic v(xs0.hp)={vdd/2} v(xs0.hn)={vdd/2} v(xs1.hp)={vdd/2} v(xs1.hn)={vdd/2} v(xs2.hp)={vdd/2} v(xs2.hn)={vdd/2} v(xs3.hp)={vdd/2} v(xs3.hn)={vdd/2} v(xs4.hp)={vdd/2} v(xs4.hn)={vdd/2} v(xs5.hp)={vdd/2} v(xs5.hn)={vdd/2} v(xs6.hp)={vdd/2} v(xs6.hn)={vdd/2} v(xs7.hp)={vdd/2} v(xs7.hn)={vdd/2}
.ic v(xb0.cp0)={vdd/2} v(xb0.cp1)={vdd/2} v(xb0.cp2)={vdd/2} v(xb0.cp3)={vdd/2} v(xb0.cp4)={vdd/2} v(xb0.cp5)={vdd/2} v(xb0.cp6)={vdd/2} v(xb0.cp7)={vdd/2} v(xb0.cn0)={vdd/2} v(xb0.cn1)={vdd/2} v(xb0.cn2)={vdd/2} v(xb0.cn3)={vdd/2} v(xb0.cn4)={vdd/2} v(xb0.cn5)={vdd/2} v(xb0.cn6)={vdd/2} v(xb0.cn7)={vdd/2}
.ic v(xb1.cp0)={vdd/2} v(xb1.cp1)={vdd/2} v(xb1.cp2)={vdd/2} v(xb1.cp3)={vdd/2} v(xb1.cp4)={vdd/2} v(xb1.cp5)={vdd/2} v(xb1.cp6)={vdd/2} v(xb1.cp7)={vdd/2} v(xb1.cn0)={vdd/2} v(xb1.cn1)={vdd/2} v(xb1.cn2)={vdd/2} v(xb1.cn3)={vdd/2} v(xb1.cn4)={vdd/2} v(xb1.cn5)={vdd/2} v(xb1.cn6)={vdd/2} v(xb1.cn7)={vdd/2}
.ic v(xb2.cp0)={vdd/2} v(xb2.cp1)={vdd/2} v(xb2.cp2)={vdd/2} v(xb2.cp3)={vdd/2} v(xb2.cp4)={vdd/2} v(xb2.cp5)={vdd/2} v(xb2.cp6)={vdd/2} v(xb2.cp7)={vdd/2} v(xb2.cn0)={vdd/2} v(xb2.cn1)={vdd/2} v(xb2.cn2)={vdd/2} v(xb2.cn3)={vdd/2} v(xb2.cn4)={vdd/2} v(xb2.cn5)={vdd/2} v(xb2.cn6)={vdd/2} v(xb2.cn7)={vdd/2}
.ic v(xb3.cp0)={vdd/2} v(xb3.cp1)={vdd/2} v(xb3.cp2)={vdd/2} v(xb3.cp3)={vdd/2} v(xb3.cp4)={vdd/2} v(xb3.cp5)={vdd/2} v(xb3.cp6)={vdd/2} v(xb3.cp7)={vdd/2} v(xb3.cn0)={vdd/2} v(xb3.cn1)={vdd/2} v(xb3.cn2)={vdd/2} v(xb3.cn3)={vdd/2} v(xb3.cn4)={vdd/2} v(xb3.cn5)={vdd/2} v(xb3.cn6)={vdd/2} v(xb3.cn7)={vdd/2}
.ic v(xb4.cp0)={vdd/2} v(xb4.cp1)={vdd/2} v(xb4.cp2)={vdd/2} v(xb4.cp3)={vdd/2} v(xb4.cp4)={vdd/2} v(xb4.cp5)={vdd/2} v(xb4.cp6)={vdd/2} v(xb4.cp7)={vdd/2} v(xb4.cn0)={vdd/2} v(xb4.cn1)={vdd/2} v(xb4.cn2)={vdd/2} v(xb4.cn3)={vdd/2} v(xb4.cn4)={vdd/2} v(xb4.cn5)={vdd/2} v(xb4.cn6)={vdd/2} v(xb4.cn7)={vdd/2}
.ic v(xb5.cp0)={vdd/2} v(xb5.cp1)={vdd/2} v(xb5.cp2)={vdd/2} v(xb5.cp3)={vdd/2} v(xb5.cp4)={vdd/2} v(xb5.cp5)={vdd/2} v(xb5.cp6)={vdd/2} v(xb5.cp7)={vdd/2} v(xb5.cn0)={vdd/2} v(xb5.cn1)={vdd/2} v(xb5.cn2)={vdd/2} v(xb5.cn3)={vdd/2} v(xb5.cn4)={vdd/2} v(xb5.cn5)={vdd/2} v(xb5.cn6)={vdd/2} v(xb5.cn7)={vdd/2}
.ic v(xb6.cp0)={vdd/2} v(xb6.cp1)={vdd/2} v(xb6.cp2)={vdd/2} v(xb6.cp3)={vdd/2} v(xb6.cp4)={vdd/2} v(xb6.cp5)={vdd/2} v(xb6.cp6)={vdd/2} v(xb6.cp7)={vdd/2} v(xb6.cn0)={vdd/2} v(xb6.cn1)={vdd/2} v(xb6.cn2)={vdd/2} v(xb6.cn3)={vdd/2} v(xb6.cn4)={vdd/2} v(xb6.cn5)={vdd/2} v(xb6.cn6)={vdd/2} v(xb6.cn7)={vdd/2}
.ic v(xb7.cp0)={vdd/2} v(xb7.cp1)={vdd/2} v(xb7.cp2)={vdd/2} v(xb7.cp3)={vdd/2} v(xb7.cp4)={vdd/2} v(xb7.cp5)={vdd/2} v(xb7.cp6)={vdd/2} v(xb7.cp7)={vdd/2} v(xb7.cn0)={vdd/2} v(xb7.cn1)={vdd/2} v(xb7.cn2)={vdd/2} v(xb7.cn3)={vdd/2} v(xb7.cn4)={vdd/2} v(xb7.cn5)={vdd/2} v(xb7.cn6)={vdd/2} v(xb7.cn7)={vdd/2}
.ic v(xclk.eq0)=0 v(xclk.eqb0)={vdd} v(xclk.eq1)=0 v(xclk.eqb1)={vdd} v(xclk.eq2)=0 v(xclk.eqb2)={vdd} v(xclk.eq3)=0 v(xclk.eqb3)={vdd} v(xclk.eq4)=0 v(xclk.eqb4)={vdd} v(xclk.eq5)=0 v(xclk.eqb5)={vdd} v(xclk.eq6)={vdd} v(xclk.eqb6)=0 v(xclk.eq7)=0 v(xclk.eqb7)={vdd}
.ic v(xclk.wq0)=0 v(xclk.wqb0)={vdd} v(xclk.wq1)={vdd} v(xclk.wqb1)=0 v(xclk.wq2)={vdd} v(xclk.wqb2)=0 v(xclk.wq3)={vdd} v(xclk.wqb3)=0 v(xclk.wq4)={vdd} v(xclk.wqb4)=0 v(xclk.wq5)={vdd} v(xclk.wqb5)=0 v(xclk.wq6)=0 v(xclk.wqb6)={vdd} v(xclk.wq7)=0 v(xclk.wqb7)={vdd}

* ------------------------------------------------------------------
* analyses
* ------------------------------------------------------------------
.option klu
.control
set num_threads=1

* operating point, phases low
op
let vdd_v = v(vsup)
set supply = "$&vdd_v"
let margin = vdd_v
foreach node xin.gupp xin.gupn xin.gdnp xin.gdnn
  let low = v($node)
  let high = vdd_v - v($node)
  if low < margin
    let margin = low
  end
  if high < margin
    let margin = high
  end
end
let buffer_ma = i(vbuf) * 1e3
let vm_v = v(vm)
let buffer_cm_v = (v(bp) + v(bn)) / 2
let id_buffer_ua = @m.xin.xupp.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let vov_buffer_mv = (@m.xin.xupp.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xin.xupp.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1e3
let vov_pulldown_mv = (@m.xin.xdnp.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xin.xdnp.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1e3
echo "gate_margin_v = $&margin"
echo "buffer_ma = $&buffer_ma"
echo "vm_v = $&vm_v"
echo "buffer_cm_v = $&buffer_cm_v"
echo "id_buffer_ua = $&id_buffer_ua"
echo "vov_buffer_mv = $&vov_buffer_mv"
echo "vov_pulldown_mv = $&vov_pulldown_mv"

* buffer gain and output resistance at 70 MHz
ac lin 1 70meg 70meg
let buffer_gain_db = db((v(bp) - v(bn)) / (v(inp) - v(inn)))
echo "buffer_gain_db = $&buffer_gain_db"
alter vsp acmag = 0
alter vsn acmag = 0
alter ibp acmag = 1
ac lin 1 70meg 70meg
let rout = mag(v(bp))
echo "buffer_rout_ohm = $&rout"
alter ibp acmag = 0
alter vsp acmag = 0.5
alter vsn acmag = 0.5

* track, path 0 switch held on
alter @vph0[pulse] = [ $supply $supply 0 50p 50p 2.35n 20n ]
op
let id_stage1_ua = @m.xs0.xap.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let vov_stage1_mv = (@m.xs0.xap.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xs0.xap.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1e3
let vov_switch_mv = (@m.xs0.xsp.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xs0.xsp.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1e3
echo "id_stage1_ua = $&id_stage1_ua"
echo "vov_stage1_mv = $&vov_stage1_mv"
echo "vov_switch_mv = $&vov_switch_mv"
ac lin 1 101.5625meg 101.5625meg
let gain_buffer_db = db((v(bp) - v(bn)) / (v(inp) - v(inn)))
let gain_stage1_db = db((v(s1n0) - v(s1p0)) / (v(xs0.hp) - v(xs0.hn)))
echo "gain_buffer_db = $&gain_buffer_db"
echo "gain_stage1_db = $&gain_stage1_db"
ac dec 50 10meg 100g
let track = mag(v(xs0.hp) / v(bp))
let corner_level = track[0] / sqrt(2)
meas ac track_f3db when track = $&corner_level fall = 1
let track_tau_ps = 1e12 / (2 * pi * track_f3db)
let track_residue = exp(-2.35e-9 / (track_tau_ps * 1e-12))
echo "track_tau_ps = $&track_tau_ps"
echo "track_residue = $&track_residue"
alter @vph0[pulse] = [ 0 $supply 0 50p 50p 2.35n 20n ]

* full-scale tone
save v(vm) v(bp) v(bn) v(xb0.cp0) v(xb0.cn0)
+ v(s1p0) v(s1n0) v(s1p1) v(s1n1) v(s1p2) v(s1n2) v(s1p3) v(s1n3)
+ v(s1p4) v(s1n4) v(s1p5) v(s1n5) v(s1p6) v(s1n6) v(s1p7) v(s1n7)
+ v(pi0_0)
+ @m.xs0.xap.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs0.xan.msky130_fd_pr__nfet_01v8_lvt[id]
tran 50p 100n

* stage-1 current per side while path 0 holds, frame 2
let id_held = (@m.xs0.xap.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs0.xan.msky130_fd_pr__nfet_01v8_lvt[id]) * 0.5e6
meas tran id_stage1_held_ua avg id_held from = 43n to = 60n
echo "id_stage1_held_ua = $&id_stage1_held_ua"

* buffer swing after the first frame
meas tran bp_min min v(bp) from = 20n to = 100n
meas tran bn_min min v(bn) from = 20n to = 100n
meas tran bp_max max v(bp) from = 20n to = 100n
meas tran bn_max max v(bn) from = 20n to = 100n
let swing_min = bp_min
if bn_min < swing_min
  let swing_min = bn_min
end
let swing_max = bp_max
if bn_max > swing_max
  let swing_max = bn_max
end
echo "buffer_swing_min_v = $&swing_min"
echo "buffer_swing_max_v = $&swing_max"

* held stage-1 common mode, every path, frames 1 to 3
* A path holds from 0.6 ns after its phase falls until its next phase.
let cm_sum = 0
let count = 0
let path = 0
while path < 8
  let cm = (v(s1p$&path) + v(s1n$&path)) / 2
  let frame = 1
  while frame < 4
    let hold_start = 3e-9 + 2.5e-9 * path + 20e-9 * frame
    let hold_end = 20e-9 + 2.5e-9 * path + 20e-9 * frame
    meas tran cm_held avg cm from = $&hold_start to = $&hold_end
    let cm_sum = cm_sum + cm_held
    let count = count + 1
    let frame = frame + 1
  end
  let path = path + 1
end
meas tran vm_tran avg v(vm) from = 20n to = 100n
let stage1_cm_v = cm_sum / count
let stage1_offset_v = stage1_cm_v - vm_tran
echo "stage1_cm_v = $&stage1_cm_v"
echo "stage1_offset_v = $&stage1_offset_v"

* write residue of path 0, cap 0, frames 2 to 4
* The window opens at ph2 rising and is read at ph7 rising, before the
* switch opens. The step is the cap's own move within the window.
let held = v(s1p0) - v(s1n0)
let written = v(xb0.cp0) - v(xb0.cn0)
let residue = 0
let frame = 2
while frame < 5
  let open_time = 5e-9 + 20e-9 * frame
  let close_time = 17.5e-9 + 20e-9 * frame
  meas tran cap_open find written at = $&open_time
  meas tran cap_close find written at = $&close_time
  meas tran held_close find held at = $&close_time
  let error = 100 * abs(cap_close - held_close) / abs(cap_close - cap_open)
  if error > residue
    let residue = error
  end
  let frame = frame + 1
end
echo "write_residue_pct = $&residue"

* Write switch gate drive, middle of the frame 2 window. It is taken from
* node voltages, because the bank's devices are renumbered once it is
* extracted from its layout.
let write_vgs = v(pi0_0) - v(xb0.cp0)
meas tran vgs_write find write_vgs at = 51.25n
let vgs_write_mv = vgs_write * 1e3
echo "vgs_write_mv = $&vgs_write_mv"
.endc
.end
