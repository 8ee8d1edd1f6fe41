tiller-tap agreement bench: f0 tone at code 1 then 8, whole circuit
* ------------------------------------------------------------------
* agreement.sp: code-8 f0 gain of the whole circuit
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------

* 200 mVpp differential f0 tone from the start
.param f0 = 101.5625e6
bsp   sp 0 v = 0.9 + 0.05 * sin(6.283185307 * f0 * time)
bsn   sn 0 v = 0.9 - 0.05 * sin(6.283185307 * f0 * time)

* Code 1 from the reset, so that no cap is read before it is written, then
* 8 from 150.5 ns, just after ph4 rises and before ph5 does. Paths 1 to 7
* then load code-8 pointers first and read samples taken after the reset,
* and the code-8 output is clean from about 167 ns.
vrst  rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
vc0   code0 0 pwl(0 {vdd} 150.5n {vdd} 150.55n 0)
vc1   code1 0 0
vc2   code2 0 0
vc3   code3 0 pwl(0 0 150.5n 0 150.55n {vdd})

.include $ROOT/benches/fixture.inc

* ------------------------------------------------------------------
* run
* ------------------------------------------------------------------
* Step control as in the hold bench
.option klu xtrtol=14 trtol=14 noopiter
.control
set num_threads=1
save v(sp) v(sn) v(outp) v(outn)
tran 100p 340n
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
set numdgt = 15
wrdata agreement.dat vin vout
.endc
.end
