tiller-tap bank bench: eight levels written and read back on both sides

* ------------------------------------------------------------------
* bank_rw.sp: write and read-back pattern of one bank
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* supply and trip-point reference
* ------------------------------------------------------------------
vsup  vsup  0      {vdd}
xvref vm vm vsup 0 vref
.include $ROOT/spice/vref.spice

* ------------------------------------------------------------------
* write levels
* ------------------------------------------------------------------

* Half the differential level, one per cap, about the trip point from
* vref. The order is scrambled so that a swapped or stuck cap shows.
* Levels change 5 ns ahead of each write window.
vlvl  lvl   0      pwl(0 0.0500 14.95n 0.0500 15.05n -0.0357 34.95n -0.0357
+                      35.05n 0.0214 54.95n 0.0214 55.05n -0.0071 74.95n -0.0071
+                      75.05n 0.0357 94.95n 0.0357 95.05n -0.0500 114.95n -0.0500
+                      115.05n 0.0071 134.95n 0.0071 135.05n -0.0214)
bsp   sp    0      v = v(vm) + v(lvl)
bsn   sn    0      v = v(vm) - v(lvl)
rsp   sp    inp    50
rsn   sn    inn    50

* ------------------------------------------------------------------
* enables through 50 ohm, 100 ps edges
* ------------------------------------------------------------------

* cap k is written in frame k, inside its 12.5 ns write window
vpi0  spi0  0      pulse(0 {vdd} 0.3n   100p 100p 11.8n 1u)
rpi0  spi0  pi0    50
vpi1  spi1  0      pulse(0 {vdd} 20.3n  100p 100p 11.8n 1u)
rpi1  spi1  pi1    50
vpi2  spi2  0      pulse(0 {vdd} 40.3n  100p 100p 11.8n 1u)
rpi2  spi2  pi2    50
vpi3  spi3  0      pulse(0 {vdd} 60.3n  100p 100p 11.8n 1u)
rpi3  spi3  pi3    50
vpi4  spi4  0      pulse(0 {vdd} 80.3n  100p 100p 11.8n 1u)
rpi4  spi4  pi4    50
vpi5  spi5  0      pulse(0 {vdd} 100.3n 100p 100p 11.8n 1u)
rpi5  spi5  pi5    50
vpi6  spi6  0      pulse(0 {vdd} 120.3n 100p 100p 11.8n 1u)
rpi6  spi6  pi6    50
vpi7  spi7  0      pulse(0 {vdd} 140.3n 100p 100p 11.8n 1u)
rpi7  spi7  pi7    50

* cap k is read in the 7.5 ns read window of frame 8 + k, as at code 8
vpo0  spo0  0      pulse(0 {vdd} 172.6n 100p 100p 7.1n 1u)
rpo0  spo0  po0    50
vpob0 spob0 0      pulse({vdd} 0 172.6n 100p 100p 7.1n 1u)
rpob0 spob0 pob0   50
vpo1  spo1  0      pulse(0 {vdd} 192.6n 100p 100p 7.1n 1u)
rpo1  spo1  po1    50
vpob1 spob1 0      pulse({vdd} 0 192.6n 100p 100p 7.1n 1u)
rpob1 spob1 pob1   50
vpo2  spo2  0      pulse(0 {vdd} 212.6n 100p 100p 7.1n 1u)
rpo2  spo2  po2    50
vpob2 spob2 0      pulse({vdd} 0 212.6n 100p 100p 7.1n 1u)
rpob2 spob2 pob2   50
vpo3  spo3  0      pulse(0 {vdd} 232.6n 100p 100p 7.1n 1u)
rpo3  spo3  po3    50
vpob3 spob3 0      pulse({vdd} 0 232.6n 100p 100p 7.1n 1u)
rpob3 spob3 pob3   50
vpo4  spo4  0      pulse(0 {vdd} 252.6n 100p 100p 7.1n 1u)
rpo4  spo4  po4    50
vpob4 spob4 0      pulse({vdd} 0 252.6n 100p 100p 7.1n 1u)
rpob4 spob4 pob4   50
vpo5  spo5  0      pulse(0 {vdd} 272.6n 100p 100p 7.1n 1u)
rpo5  spo5  po5    50
vpob5 spob5 0      pulse({vdd} 0 272.6n 100p 100p 7.1n 1u)
rpob5 spob5 pob5   50
vpo6  spo6  0      pulse(0 {vdd} 292.6n 100p 100p 7.1n 1u)
rpo6  spo6  po6    50
vpob6 spob6 0      pulse({vdd} 0 292.6n 100p 100p 7.1n 1u)
rpob6 spob6 pob6   50
vpo7  spo7  0      pulse(0 {vdd} 312.6n 100p 100p 7.1n 1u)
rpo7  spo7  po7    50
vpob7 spob7 0      pulse({vdd} 0 312.6n 100p 100p 7.1n 1u)
rpob7 spob7 pob7   50

* write window of every frame, for the stage-3 reset below
vww   sww   0      pulse(0 {vdd} 0 100p 100p 12.4n 20n)
rww   sww   ww     50

* ------------------------------------------------------------------
* bank, loads joined to their read nodes as in the tap
* ------------------------------------------------------------------
xbank inp inn
+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7
+ po0 po1 po2 po3 po4 po5 po6 po7
+ pob0 pob1 pob2 pob3 pob4 pob5 pob6 pob7
+ outp outn outp outn vsup 0 bank

* ------------------------------------------------------------------
* stage-3 input of one path on each read node
* ------------------------------------------------------------------

* series cap, reset switch to the stage-3 bias during ww, pair device
vb3   sb3   0      0.75
rb3   sb3   vb3    1k
XCLP  gp    outp                 sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XCLN  gn    outn                 sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XZP   gp    ww    vb3   0        sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XZN   gn    ww    vb3   0        sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XAP   vsup  gp    tp    0        sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9  as=5.8  pd=23   ps=46
XAN   vsup  gn    tn    0        sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9  as=5.8  pd=23   ps=46
XRP   tp    0                    sky130_fd_pr__res_generic_po w=2 l=10.4
XRN   tn    0                    sky130_fd_pr__res_generic_po w=2 l=10.4

* ------------------------------------------------------------------
* run
* ------------------------------------------------------------------

* The read-back differential is taken as outn less outp, the positive
* side's read node first, so the bank's gain of about -1 is expected.
* A common gain is fitted through the origin and taken out, and the
* worst remaining error over the eight caps is the figure. Offsets
* are left in the error.
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 20p 320n
let dwrite = v(inp) - v(inn)
let dread = v(outn) - v(outp)
meas tran din0  avg dwrite from=10n    to=12.2n
meas tran din1  avg dwrite from=30n    to=32.2n
meas tran din2  avg dwrite from=50n    to=52.2n
meas tran din3  avg dwrite from=70n    to=72.2n
meas tran din4  avg dwrite from=90n    to=92.2n
meas tran din5  avg dwrite from=110n   to=112.2n
meas tran din6  avg dwrite from=130n   to=132.2n
meas tran din7  avg dwrite from=150n   to=152.2n
meas tran dout0 avg dread  from=177.6n to=179.7n
meas tran dout1 avg dread  from=197.6n to=199.7n
meas tran dout2 avg dread  from=217.6n to=219.7n
meas tran dout3 avg dread  from=237.6n to=239.7n
meas tran dout4 avg dread  from=257.6n to=259.7n
meas tran dout5 avg dread  from=277.6n to=279.7n
meas tran dout6 avg dread  from=297.6n to=299.7n
meas tran dout7 avg dread  from=317.6n to=319.7n
let written = vector(8)
let read = vector(8)
let written[0] = din0
let written[1] = din1
let written[2] = din2
let written[3] = din3
let written[4] = din4
let written[5] = din5
let written[6] = din6
let written[7] = din7
let read[0] = dout0
let read[1] = dout1
let read[2] = dout2
let read[3] = dout3
let read[4] = dout4
let read[5] = dout5
let read[6] = dout6
let read[7] = dout7
let gain = mean(read * written) / mean(written * written)
let error = abs(read - gain * written) * 1e3
let worst = vecmax(error)
let span = (vecmax(written) - vecmin(written)) * 1e3
echo "read_error_mv = $&worst"
echo "read_gain = $&gain"
echo "written_span_mv = $&span"
.endc
.end
