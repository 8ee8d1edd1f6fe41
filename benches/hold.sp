tiller-tap hold bench: f0 tone at code 1 then code 8, supply power
* ------------------------------------------------------------------
* hold.sp: code 1 against code 8 gain, and supply power
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------

* 200 mVpp differential f0 tone from the start
.param f0 = 101.5625e6
bsp   sp 0 v = 0.9 + 0.05 * sin(6.283185307 * f0 * time)
bsn   sn 0 v = 0.9 - 0.05 * sin(6.283185307 * f0 * time)

* Code 1 to 145 ns, then 8. The code-8 fit window opens at 175 ns, where
* the output reads samples taken after the sequencer's reset.
vrst  rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
vc0   code0 0 pwl(0 {vdd} 145n {vdd} 145.05n 0)
vc1   code1 0 0
vc2   code2 0 0
vc3   code3 0 pwl(0 0 145n 0 145.05n {vdd})

.include $ROOT/benches/fixture.inc

* ------------------------------------------------------------------
* run
* ------------------------------------------------------------------
* XSPICE bridges drop trtol to 1 and double the run time, so xtrtol sets
* it for every device. At twice ngspice's usual 7 the run is a sixth
* shorter, and the tap's figures moved by under 0.2 dB and 1.1 ps. The
* direct operating-point solve never converges here, so it is skipped.
.option klu xtrtol=14 trtol=14 noopiter
.control
set num_threads=1
save v(sp) v(sn) v(outp) v(outn) v(code0) v(code1) v(code2) v(code3) v(vsup) i(vsup)
tran 100p 200n
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let code = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / v(vsup)
let vdd = v(vsup)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
set numdgt = 15
wrdata hold.dat vin vout code vdd idd
.endc
.end
