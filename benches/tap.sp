tiller-tap tap bench: f0 bursts at codes 4, 8 and 1
* ------------------------------------------------------------------
* tap.sp: f0 bursts at codes 4, 8 and 1 through the whole tap
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------

* 200 mVpp differential f0 bursts, 30 ns raised-cosine envelope
.param f0 = 101.5625e6
.func burst(t, s) = { (t >= s && t <= s + 30n) ? 0.5 * (1 - cos(6.283185307 * (t - s) / 30n)) * sin(6.283185307 * f0 * (t - s)) : 0 }
bsp   sp 0 v = 0.9 + 0.05 * (burst(time, 20n) + burst(time, 74n) + burst(time, 147n))
bsn   sn 0 v = 0.9 - 0.05 * (burst(time, 20n) + burst(time, 74n) + burst(time, 147n))

* The bursts at 20, 74 and 147 ns leave the tap at codes 4, 8 and 1, so
* the three output windows follow one another with a frame between them.
* Code 4 to 149 ns, 1 to 216 ns, then 8. Each burst leaves the tap at
* least a frame after its code is set, so every path has taken it up, and
* each new code first reads a gap between bursts, so that no earlier burst
* reappears next to an output window.
vrst  rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
vc0   code0 0 pwl(0 0 149n 0 149.05n {vdd} 216n {vdd} 216.05n 0)
vc1   code1 0 0
vc2   code2 0 pwl(0 {vdd} 149n {vdd} 149.05n 0)
vc3   code3 0 pwl(0 0 216n 0 216.05n {vdd})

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
tran 100p 284n
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let code = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / v(vsup)
set wr_singlescale
set wr_vecnames
set numdgt = 15
wrdata tap.dat vin vout code
.endc
.end
