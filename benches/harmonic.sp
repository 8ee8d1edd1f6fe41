tiller-tap harmonic bench: full-scale tone at code 1, stage by stage
* ------------------------------------------------------------------
* harmonic.sp: third harmonic of a full-scale tone through the tap
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------

* 110 MHz rather than f0, because the third harmonic of f0 folds to
* 95.3125 MHz, 3.125 MHz from the image of the path gains at fs/2 - f0
* and 4.7 MHz from the path offsets' line at 100 MHz, and only about 320 ns
* of record separates them. 110 MHz runs 11 cycles in five frames and
* folds its third harmonic to 70 MHz, at least one 10 MHz line away from
* every image of the tone and every offset line. No record of four frames
* has such a tone: 112.5 MHz over 80 ns puts it on the image at 62.5 MHz.
.param ftone = 110e6
bsp   sp 0 v = 0.9 + 0.05 * sin(6.283185307 * ftone * time)
bsn   sn 0 v = 0.9 - 0.05 * sin(6.283185307 * ftone * time)

* code 1
vrst  rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
vc0   code0 0 {vdd}
vc1   code1 0 0
vc2   code2 0 0
vc3   code3 0 0

.include $ROOT/benches/fixture.inc

* ------------------------------------------------------------------
* run
* ------------------------------------------------------------------
* The run options and the 100 ps step limit are those of the hold bench.
* At tt a 50 ps limit moved hd3_dbc from -41.31 to -41.15 dBc and the read
* node's figure by 0.6 dB, for a fifth more CPU time (schematic with the
* extracted bank).
* The figures are taken over five frames from 192 ns. Until every cap has
* been written once with the tone, stage 1 at ss_cold writes over the
* caps' starting level instead of an older sample, and its stream leaves
* up to -32 dBc outside the tone and its harmonics. Windows of a 340 ns
* run at ss_cold settled from a start of 188.75 ns on.
.option klu xtrtol=14 trtol=14 noopiter
.control
set num_threads=1

* source, summing node and output
save v(sp) v(sn) v(xdut.sump) v(xdut.sumn) v(outp) v(outn) v(vsup)

* hold node, stage-1 output and read node of each path
save v(xdut.xs0.hp) v(xdut.xs0.hn) v(xdut.s1p0) v(xdut.s1n0) v(xdut.rdp0) v(xdut.rdn0)
save v(xdut.xs1.hp) v(xdut.xs1.hn) v(xdut.s1p1) v(xdut.s1n1) v(xdut.rdp1) v(xdut.rdn1)
save v(xdut.xs2.hp) v(xdut.xs2.hn) v(xdut.s1p2) v(xdut.s1n2) v(xdut.rdp2) v(xdut.rdn2)
save v(xdut.xs3.hp) v(xdut.xs3.hn) v(xdut.s1p3) v(xdut.s1n3) v(xdut.rdp3) v(xdut.rdn3)
save v(xdut.xs4.hp) v(xdut.xs4.hn) v(xdut.s1p4) v(xdut.s1n4) v(xdut.rdp4) v(xdut.rdn4)
save v(xdut.xs5.hp) v(xdut.xs5.hn) v(xdut.s1p5) v(xdut.s1n5) v(xdut.rdp5) v(xdut.rdn5)
save v(xdut.xs6.hp) v(xdut.xs6.hn) v(xdut.s1p6) v(xdut.s1n6) v(xdut.rdp6) v(xdut.rdn6)
save v(xdut.xs7.hp) v(xdut.xs7.hn) v(xdut.s1p7) v(xdut.s1n7) v(xdut.rdp7) v(xdut.rdn7)

* sampling clocks, stage-3 enables and write windows
save v(xdut.sck0) v(xdut.sck1) v(xdut.sck2) v(xdut.sck3) v(xdut.sck4) v(xdut.sck5) v(xdut.sck6) v(xdut.sck7)
save v(xdut.e3_0) v(xdut.e3_1) v(xdut.e3_2) v(xdut.e3_3) v(xdut.e3_4) v(xdut.e3_5) v(xdut.e3_6) v(xdut.e3_7)
save v(xdut.ww0) v(xdut.ww1) v(xdut.ww2) v(xdut.ww3) v(xdut.ww4) v(xdut.ww5) v(xdut.ww6) v(xdut.ww7)

tran 100p 292.5n

* differential signals
let vin = v(sp) - v(sn)
let sum = v(xdut.sump) - v(xdut.sumn)
let vout = v(outp) - v(outn)
let vdd = v(vsup)
let hold0 = v(xdut.xs0.hp) - v(xdut.xs0.hn)
let hold1 = v(xdut.xs1.hp) - v(xdut.xs1.hn)
let hold2 = v(xdut.xs2.hp) - v(xdut.xs2.hn)
let hold3 = v(xdut.xs3.hp) - v(xdut.xs3.hn)
let hold4 = v(xdut.xs4.hp) - v(xdut.xs4.hn)
let hold5 = v(xdut.xs5.hp) - v(xdut.xs5.hn)
let hold6 = v(xdut.xs6.hp) - v(xdut.xs6.hn)
let hold7 = v(xdut.xs7.hp) - v(xdut.xs7.hn)
let stage1_0 = v(xdut.s1p0) - v(xdut.s1n0)
let stage1_1 = v(xdut.s1p1) - v(xdut.s1n1)
let stage1_2 = v(xdut.s1p2) - v(xdut.s1n2)
let stage1_3 = v(xdut.s1p3) - v(xdut.s1n3)
let stage1_4 = v(xdut.s1p4) - v(xdut.s1n4)
let stage1_5 = v(xdut.s1p5) - v(xdut.s1n5)
let stage1_6 = v(xdut.s1p6) - v(xdut.s1n6)
let stage1_7 = v(xdut.s1p7) - v(xdut.s1n7)
let read0 = v(xdut.rdp0) - v(xdut.rdn0)
let read1 = v(xdut.rdp1) - v(xdut.rdn1)
let read2 = v(xdut.rdp2) - v(xdut.rdn2)
let read3 = v(xdut.rdp3) - v(xdut.rdn3)
let read4 = v(xdut.rdp4) - v(xdut.rdn4)
let read5 = v(xdut.rdp5) - v(xdut.rdn5)
let read6 = v(xdut.rdp6) - v(xdut.rdn6)
let read7 = v(xdut.rdp7) - v(xdut.rdn7)

* clocks
let sck0 = v(xdut.sck0)
let sck1 = v(xdut.sck1)
let sck2 = v(xdut.sck2)
let sck3 = v(xdut.sck3)
let sck4 = v(xdut.sck4)
let sck5 = v(xdut.sck5)
let sck6 = v(xdut.sck6)
let sck7 = v(xdut.sck7)
let e3_0 = v(xdut.e3_0)
let e3_1 = v(xdut.e3_1)
let e3_2 = v(xdut.e3_2)
let e3_3 = v(xdut.e3_3)
let e3_4 = v(xdut.e3_4)
let e3_5 = v(xdut.e3_5)
let e3_6 = v(xdut.e3_6)
let e3_7 = v(xdut.e3_7)
let ww0 = v(xdut.ww0)
let ww1 = v(xdut.ww1)
let ww2 = v(xdut.ww2)
let ww3 = v(xdut.ww3)
let ww4 = v(xdut.ww4)
let ww5 = v(xdut.ww5)
let ww6 = v(xdut.ww6)
let ww7 = v(xdut.ww7)

set wr_singlescale
set wr_vecnames
set numdgt = 15
wrdata harmonic.dat vin sum vout vdd hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 stage1_0 stage1_1 stage1_2 stage1_3 stage1_4 stage1_5 stage1_6 stage1_7 read0 read1 read2 read3 read4 read5 read6 read7 sck0 sck1 sck2 sck3 sck4 sck5 sck6 sck7 e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7 ww0 ww1 ww2 ww3 ww4 ww5 ww6 ww7
.endc
.end
