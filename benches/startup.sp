tiller-tap startup bench: supply ramp with clocks stopped
* ------------------------------------------------------------------
* startup.sp: settling after a supply ramp, clocks stopped
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* supply ramp, clocks stopped, selects low
* ------------------------------------------------------------------
vsup  vsup 0 pwl(0 0 100n {vdd})
iib   vsup ibias pwl(0 0 100n 20u)

* inputs at their common mode through 50 ohm
vsp   sp 0 0.9
vsn   sn 0 0.9
rsp   sp inp 50
rsn   sn inn 50

* phases held low through 50 ohm
rph0  ph0 0 50
rph1  ph1 0 50
rph2  ph2 0 50
rph3  ph3 0 50
rph4  ph4 0 50
rph5  ph5 0 50
rph6  ph6 0 50
rph7  ph7 0 50

* selects held low
rsw0 selw0 0 1k
rsw1 selw1 0 1k
rsw2 selw2 0 1k
rsw3 selw3 0 1k
rsw4 selw4 0 1k
rsw5 selw5 0 1k
rsw6 selw6 0 1k
rsw7 selw7 0 1k
rsw8 selw8 0 1k
rsw9 selw9 0 1k
rsw10 selw10 0 1k
rsw11 selw11 0 1k
rsw12 selw12 0 1k
rsw13 selw13 0 1k
rsw14 selw14 0 1k
rsw15 selw15 0 1k
rsw16 selw16 0 1k
rsw17 selw17 0 1k
rsw18 selw18 0 1k
rsw19 selw19 0 1k
rsw20 selw20 0 1k
rsw21 selw21 0 1k
rsw22 selw22 0 1k
rsw23 selw23 0 1k
rsw24 selw24 0 1k
rsw25 selw25 0 1k
rsw26 selw26 0 1k
rsw27 selw27 0 1k
rsw28 selw28 0 1k
rsw29 selw29 0 1k
rsw30 selw30 0 1k
rsw31 selw31 0 1k
rsw32 selw32 0 1k
rsw33 selw33 0 1k
rsw34 selw34 0 1k
rsw35 selw35 0 1k
rsw36 selw36 0 1k
rsw37 selw37 0 1k
rsw38 selw38 0 1k
rsw39 selw39 0 1k
rsw40 selw40 0 1k
rsw41 selw41 0 1k
rsw42 selw42 0 1k
rsw43 selw43 0 1k
rsw44 selw44 0 1k
rsw45 selw45 0 1k
rsw46 selw46 0 1k
rsw47 selw47 0 1k
rsw48 selw48 0 1k
rsw49 selw49 0 1k
rsw50 selw50 0 1k
rsw51 selw51 0 1k
rsw52 selw52 0 1k
rsw53 selw53 0 1k
rsw54 selw54 0 1k
rsw55 selw55 0 1k
rsw56 selw56 0 1k
rsw57 selw57 0 1k
rsw58 selw58 0 1k
rsw59 selw59 0 1k
rsw60 selw60 0 1k
rsw61 selw61 0 1k
rsw62 selw62 0 1k
rsw63 selw63 0 1k
rsr0 selr0 0 1k
rsr1 selr1 0 1k
rsr2 selr2 0 1k
rsr3 selr3 0 1k
rsr4 selr4 0 1k
rsr5 selr5 0 1k
rsr6 selr6 0 1k
rsr7 selr7 0 1k
rsr8 selr8 0 1k
rsr9 selr9 0 1k
rsr10 selr10 0 1k
rsr11 selr11 0 1k
rsr12 selr12 0 1k
rsr13 selr13 0 1k
rsr14 selr14 0 1k
rsr15 selr15 0 1k
rsr16 selr16 0 1k
rsr17 selr17 0 1k
rsr18 selr18 0 1k
rsr19 selr19 0 1k
rsr20 selr20 0 1k
rsr21 selr21 0 1k
rsr22 selr22 0 1k
rsr23 selr23 0 1k
rsr24 selr24 0 1k
rsr25 selr25 0 1k
rsr26 selr26 0 1k
rsr27 selr27 0 1k
rsr28 selr28 0 1k
rsr29 selr29 0 1k
rsr30 selr30 0 1k
rsr31 selr31 0 1k
rsr32 selr32 0 1k
rsr33 selr33 0 1k
rsr34 selr34 0 1k
rsr35 selr35 0 1k
rsr36 selr36 0 1k
rsr37 selr37 0 1k
rsr38 selr38 0 1k
rsr39 selr39 0 1k
rsr40 selr40 0 1k
rsr41 selr41 0 1k
rsr42 selr42 0 1k
rsr43 selr43 0 1k
rsr44 selr44 0 1k
rsr45 selr45 0 1k
rsr46 selr46 0 1k
rsr47 selr47 0 1k
rsr48 selr48 0 1k
rsr49 selr49 0 1k
rsr50 selr50 0 1k
rsr51 selr51 0 1k
rsr52 selr52 0 1k
rsr53 selr53 0 1k
rsr54 selr54 0 1k
rsr55 selr55 0 1k
rsr56 selr56 0 1k
rsr57 selr57 0 1k
rsr58 selr58 0 1k
rsr59 selr59 0 1k
rsr60 selr60 0 1k
rsr61 selr61 0 1k
rsr62 selr62 0 1k
rsr63 selr63 0 1k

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

* ------------------------------------------------------------------
* settling of every self-biased and coupled node
* ------------------------------------------------------------------
* Settling is the last time a node is more than 10 mV from its value at
* 2.5 us, counted from the end of the ramp. drift_mv is the worst move
* over the last 0.5 us, to show that the end value is final. A read node
* that ends more than 100 mV from vm has settled into the wrong state, and
* counts as never settled (2400 ns). Steps of up to 2 ns gave the same
* settling times as 1 ns at tt, ss_cold and ff_hot for two thirds of the
* run time; at 5 ns the tt figure fell by 150 ns.
.option klu
.control
set num_threads=1
save v(xdut.vm) v(xdut.vbn) v(xdut.vbp) v(xdut.xin.gupp) v(xdut.xin.gupn) v(xdut.xin.gdnp) v(xdut.xin.gdnn) v(xdut.xin.vbup) v(xdut.xin.vbdn) v(xdut.vcm) v(xdut.vh) v(xdut.vrep) v(xdut.xrail.drive) v(xdut.xrail.fd) v(xdut.rdp0) v(xdut.rdn0) v(xdut.rdp1) v(xdut.rdn1) v(xdut.rdp2) v(xdut.rdn2) v(xdut.rdp3) v(xdut.rdn3) v(xdut.rdp4) v(xdut.rdn4) v(xdut.rdp5) v(xdut.rdn5) v(xdut.rdp6) v(xdut.rdn6) v(xdut.rdp7) v(xdut.rdn7) v(outp) v(outn) v(xdut.drv_cm) v(xdut.xdrv.ngate_p) v(xdut.xdrv.ngate_n) v(xdut.xdrv.pgate_p) v(xdut.xdrv.pgate_n) v(xdut.xdrv.nbias) v(xdut.xdrv.pbias) v(xdut.xdrv.pref) v(xdut.xdrv.nref) v(xdut.xdrv.vref) v(xdut.xdrv.cmctl) v(xdut.xrec.vb3) v(xdut.xrec.vbr) v(xdut.xrec.dump) v(xdut.xrec.bn3)
tran 2n 2.5u
let worst = 0
let drift = 0
foreach node xdut.vm xdut.vbn xdut.vbp xdut.xin.gupp xdut.xin.gupn xdut.xin.gdnp xdut.xin.gdnn xdut.xin.vbup xdut.xin.vbdn xdut.vcm xdut.vh xdut.vrep xdut.xrail.drive xdut.xrail.fd xdut.rdp0 xdut.rdn0 xdut.rdp1 xdut.rdn1 xdut.rdp2 xdut.rdn2 xdut.rdp3 xdut.rdn3 xdut.rdp4 xdut.rdn4 xdut.rdp5 xdut.rdn5 xdut.rdp6 xdut.rdn6 xdut.rdp7 xdut.rdn7 outp outn xdut.drv_cm xdut.xdrv.ngate_p xdut.xdrv.ngate_n xdut.xdrv.pgate_p xdut.xdrv.pgate_n xdut.xdrv.nbias xdut.xdrv.pbias xdut.xdrv.pref xdut.xdrv.nref xdut.xdrv.vref xdut.xdrv.cmctl xdut.xrec.vb3 xdut.xrec.vbr xdut.xrec.dump xdut.xrec.bn3
  meas tran vend find v($node) at=2.5u
  meas tran vlate find v($node) at=2u
  let deviation = abs(v($node) - vend)
  meas tran tlast when deviation=0.01 cross=last
  let settle = (tlast - 100e-9) * 1e9
  echo "settle_$node = $&settle"
  if settle > worst
    let worst = settle
  end
  let move = abs(vend - vlate) * 1e3
  if move > drift
    let drift = move
  end
end
meas tran vmend find v(xdut.vm) at=2.5u
let misplaced = 0
foreach node xdut.rdp0 xdut.rdn0 xdut.rdp1 xdut.rdn1 xdut.rdp2 xdut.rdn2 xdut.rdp3 xdut.rdn3 xdut.rdp4 xdut.rdn4 xdut.rdp5 xdut.rdn5 xdut.rdp6 xdut.rdn6 xdut.rdp7 xdut.rdn7
  meas tran vend find v($node) at=2.5u
  if abs(vend - vmend) > 0.1
    echo "wrong state: $node ends at $&vend, vm at $&vmend"
    let misplaced = misplaced + 1
    let worst = 2400
  end
end
echo "misplaced_nodes = $&misplaced"
echo "settle_ns = $&worst"
echo "drift_mv = $&drift"
.endc
.end
