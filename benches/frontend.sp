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
xin   inp inn bp bn vcm vbp vbuf 0 input_buffer
xrail vh vrep vrep vcm vsup 0 stage1_rail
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

* Cap 0 of path 0 is selected for write and read and the other
* caps stay idle. The windows from the clocks do the gating.

* path 0
xs0   bp bn sck0 s1p0 s1n0 vh vsup 0 sampler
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

* Paths 1 to 7 carry their samplers, so the input buffer and the clocks
* see the whole load, but their banks are stood in for by the row wire
* and eight open write switches on each stage-1 output, and their drives
* by the gates and wire on WW_x and WR_x. The figures of the bank are
* taken on path 0.

* path 1
xs1   bp bn sck1 s1p1 s1n1 vh vsup 0 sampler
cws1  sck1 0 20f
cl1p1 s1p1 0 50f
cl1n1 s1n1 0 50f
cww1  ww1  0 50f
cwr1  wr1  0 80f

* path 2
xs2   bp bn sck2 s1p2 s1n2 vh vsup 0 sampler
cws2  sck2 0 20f
cl1p2 s1p2 0 50f
cl1n2 s1n2 0 50f
cww2  ww2  0 50f
cwr2  wr2  0 80f

* path 3
xs3   bp bn sck3 s1p3 s1n3 vh vsup 0 sampler
cws3  sck3 0 20f
cl1p3 s1p3 0 50f
cl1n3 s1n3 0 50f
cww3  ww3  0 50f
cwr3  wr3  0 80f

* path 4
xs4   bp bn sck4 s1p4 s1n4 vh vsup 0 sampler
cws4  sck4 0 20f
cl1p4 s1p4 0 50f
cl1n4 s1n4 0 50f
cww4  ww4  0 50f
cwr4  wr4  0 80f

* path 5
xs5   bp bn sck5 s1p5 s1n5 vh vsup 0 sampler
cws5  sck5 0 20f
cl1p5 s1p5 0 50f
cl1n5 s1n5 0 50f
cww5  ww5  0 50f
cwr5  wr5  0 80f

* path 6
xs6   bp bn sck6 s1p6 s1n6 vh vsup 0 sampler
cws6  sck6 0 20f
cl1p6 s1p6 0 50f
cl1n6 s1n6 0 50f
cww6  ww6  0 50f
cwr6  wr6  0 80f

* path 7
xs7   bp bn sck7 s1p7 s1n7 vh vsup 0 sampler
cws7  sck7 0 20f
cl1p7 s1p7 0 50f
cl1n7 s1n7 0 50f
cww7  ww7  0 50f
cwr7  wr7  0 80f

* ------------------------------------------------------------------
* starting state
* ------------------------------------------------------------------

* The hold nodes and bank caps float at the operating point, which
* leaves them near ground. The hold nodes start near the held common
* mode (0.55 to 0.65 V over the corners) and the bank caps at
* mid-supply, as if written with no input, and the latches start as in
* slot 7. From mid-supply, the hold nodes drew four times the rail's
* feed until each path had tracked once, and the rail took four frames
* to recover.
.param hold_start = 0.6
.ic v(xs0.hp)={hold_start} v(xs0.hn)={hold_start} v(xs1.hp)={hold_start} v(xs1.hn)={hold_start} v(xs2.hp)={hold_start} v(xs2.hn)={hold_start} v(xs3.hp)={hold_start} v(xs3.hn)={hold_start}
.ic v(xs4.hp)={hold_start} v(xs4.hn)={hold_start} v(xs5.hp)={hold_start} v(xs5.hn)={hold_start} v(xs6.hp)={hold_start} v(xs6.hn)={hold_start} v(xs7.hp)={hold_start} v(xs7.hn)={hold_start}
.ic v(xb0.cp0)={vdd/2} v(xb0.cp1)={vdd/2} v(xb0.cp2)={vdd/2} v(xb0.cp3)={vdd/2} v(xb0.cp4)={vdd/2} v(xb0.cp5)={vdd/2} v(xb0.cp6)={vdd/2} v(xb0.cp7)={vdd/2} v(xb0.cn0)={vdd/2} v(xb0.cn1)={vdd/2} v(xb0.cn2)={vdd/2} v(xb0.cn3)={vdd/2} v(xb0.cn4)={vdd/2} v(xb0.cn5)={vdd/2} v(xb0.cn6)={vdd/2} v(xb0.cn7)={vdd/2}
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

* stage-1 rail
let vh_v = v(vh)
let vcm_v = v(vcm)
let rail_headroom_v = vdd_v - v(vh)
let rail_drive_v = v(xrail.drive)
let shunt_ua = @m.xrail.xsh.msky130_fd_pr__pfet_01v8[id] * 1e6
let feed_ua = @m.xrail.xfs.msky130_fd_pr__pfet_01v8[id] * 1e6
echo "vh_v = $&vh_v"
echo "vcm_v = $&vcm_v"
echo "rail_headroom_v = $&rail_headroom_v"
echo "rail_drive_v = $&rail_drive_v"
echo "shunt_ua = $&shunt_ua"
echo "feed_ua = $&feed_ua"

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
save v(vm) v(vh) v(bp) v(bn) v(xb0.cp0) v(xb0.cn0)
+ v(s1p0) v(s1n0)
+ v(pi0_0)
+ @m.xs0.xap.msky130_fd_pr__nfet_01v8_lvt[id] @m.xs0.xan.msky130_fd_pr__nfet_01v8_lvt[id]
tran 50p 100n

* stage-1 current per side while path 0 holds, frame 2
let id_held = (@m.xs0.xap.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs0.xan.msky130_fd_pr__nfet_01v8_lvt[id]) * 0.5e6
meas tran id_stage1_held_ua avg id_held from = 43n to = 60n
echo "id_stage1_held_ua = $&id_stage1_held_ua"

* rail ripple, frames 2 to 4
meas tran vh_low min v(vh) from = 40n to = 100n
meas tran vh_high max v(vh) from = 40n to = 100n
let vh_ripple_mv = (vh_high - vh_low) * 1e3
echo "vh_ripple_mv = $&vh_ripple_mv"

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

* held stage-1 common mode, path 0, frames 1 to 3
* The path holds from 0.6 ns after its phase falls until its next phase.
let cm = (v(s1p0) + v(s1n0)) / 2
let cm_sum = 0
let count = 0
let frame = 1
while frame < 4
  let hold_start = 3e-9 + 20e-9 * frame
  let hold_end = 20e-9 + 20e-9 * frame
  meas tran cm_held avg cm from = $&hold_start to = $&hold_end
  let cm_sum = cm_sum + cm_held
  let count = count + 1
  let frame = frame + 1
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
