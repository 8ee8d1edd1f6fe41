tiller-tap band bench: three coherent tones at code 1
* ------------------------------------------------------------------
* band.sp: gain flatness of three tones at code 1
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------

* 21.875, 71.875 and 121.875 MHz, odd multiples of 3.125 MHz, so none
* falls on a multiple of 6.25 MHz; each a third of full scale
.param fa = 21.875e6 fb = 71.875e6 fc = 121.875e6
bsp   sp 0 v = 0.9 + 0.0167 * (sin(6.283185307 * fa * time) + sin(6.283185307 * fb * time) + sin(6.283185307 * fc * time))
bsn   sn 0 v = 0.9 - 0.0167 * (sin(6.283185307 * fa * time) + sin(6.283185307 * fb * time) + sin(6.283185307 * fc * time))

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
* XSPICE bridges drop trtol to 1 and double the run time, so xtrtol sets
* it for every device. At twice ngspice's usual 7 the run is a sixth
* shorter, and the tap's figures moved by under 0.2 dB and 1.1 ps. The
* direct operating-point solve never converges here, so it is skipped.
.option klu xtrtol=14 trtol=14 noopiter
.control
set num_threads=1
save v(sp) v(sn) v(outp) v(outn) v(code0) v(code1) v(code2) v(code3) v(vsup)
tran 100p 115n
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let code = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / v(vsup)
set wr_singlescale
set wr_vecnames
set numdgt = 15
wrdata band.dat vin vout code
.endc
.end
