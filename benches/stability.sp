stability: loop gain of the feedback loops with their real loads
* ------------------------------------------------------------------
* stability.sp: loop gain and phase margin, Tian's method
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------

vdd     vdd      0        {vdd}
iib     vdd      ibias    20u
xbias   ibias    vbn      vbp      vdd  0  bias

* ------------------------------------------------------------------
* Reference, input buffer, stage-1 rail, one bank and the recombiner
* ------------------------------------------------------------------

* vref with its loop open between drv_vref (vm) and in_vref
xvref   drv_vref in_vref  vdd      0    vref
vsp     sp       0        0.9
vsn     sn       0        0.9
rsp     sp       inp      50
rsn     sn       inn      50
xin     inp      inn      bp       bn   vcm  vbp  vdd  0  input_buffer

* stage-1 rail with its loop open between drv_rail (replica) and in_rail
* (sense), loaded by the sixteen stage-1 buffers of eight tracking
* samplers, each output with a write cap and its row wire
xrail   vh       drv_rail in_rail  vcm  vdd  0  stage1_rail
xs0     bp bn vdd s1p0 s1n0 vh vdd 0 sampler
xs1     bp bn vdd s1p1 s1n1 vh vdd 0 sampler
xs2     bp bn vdd s1p2 s1n2 vh vdd 0 sampler
xs3     bp bn vdd s1p3 s1n3 vh vdd 0 sampler
xs4     bp bn vdd s1p4 s1n4 vh vdd 0 sampler
xs5     bp bn vdd s1p5 s1n5 vh vdd 0 sampler
xs6     bp bn vdd s1p6 s1n6 vh vdd 0 sampler
xs7     bp bn vdd s1p7 s1n7 vh vdd 0 sampler
xw0p    s1p0 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw0n    s1n0 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw1p    s1p1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw1n    s1n1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw2p    s1p2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw2n    s1n2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw3p    s1p3 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw3n    s1n3 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw4p    s1p4 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw4n    s1n4 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw5p    s1p5 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw5n    s1n5 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw6p    s1p6 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw6n    s1n6 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw7p    s1p7 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xw7n    s1n7 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
cw0p    s1p0 0 50f
cw0n    s1n0 0 50f
cw1p    s1p1 0 50f
cw1n    s1n1 0 50f
cw2p    s1p2 0 50f
cw2n    s1n2 0 50f
cw3p    s1p3 0 50f
cw3n    s1n3 0 50f
cw4p    s1p4 0 50f
cw4n    s1n4 0 50f
cw5p    s1p5 0 50f
cw5n    s1n5 0 50f
cw6p    s1p6 0 50f
cw6n    s1n6 0 50f
cw7p    s1p7 0 50f
cw7n    s1n7 0 50f

* bank of path 0: cap 0 written from 0.9 V and read, so one inverter
* drives each read node; the positive load's loop is open at in_load
vbk     bkin     0        0.9
xbank   bkin     bkin
+ vdd 0 0 0 0 0 0 0
+ vdd 0 0 0 0 0 0 0
+ 0 vdd vdd vdd vdd vdd vdd vdd
+ drv_load rdn in_load rdn vdd 0 bank

* recombiner with path 1 enabled, the other inputs on the 0.9 V source
* Path 0, on the bank's read nodes, is in reset (ww high, e3 and e3b
* low), which puts its full 0.6 pF on the read node with the gate side
* held by the half's own diode connection, the load's heaviest case.
* A half cannot be reset and enabled at once, since its reset closes
* its gate to its drain, so path 1 drives the summing nodes, with its
* gates held at vb3 through 1 Gohm; paths 2 to 7 are in reset.
xrec    drv_load bkin bkin bkin bkin bkin bkin bkin
+ rdn bkin bkin bkin bkin bkin bkin bkin
+ 0 vdd 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ vdd 0 vdd vdd vdd vdd vdd vdd
+ sump sumn vbp vdd 0 recombiner
rg1p    xrec.gp1 xrec.vb3 1g
rg1n    xrec.gn1 xrec.vb3 1g

* ------------------------------------------------------------------
* Driver and loads
* ------------------------------------------------------------------

xdriver sump     sumn     outp     outn  vdd  0  vbn  drv_cmfb  in_cmfb  driver
cloadp  outp     0        1p
rloadp  outp     0        2k
cloadn  outn     0        1p
rloadn  outn     0        2k

* ------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------

* Each loop is broken by a pair of sources between its input node in_NAME
* and its driving node drv_NAME: vp_NAME in series and ip_NAME into the
* input. At zero they leave the loop closed, so a second loop is added
* with its own pair and its NAME in the loops list of the control block.

* cmfb: driven by the sensed common mode (cmo), into the amplifier (cmi)
vp_cmfb in_cmfb  drv_cmfb dc 0 ac 0
ip_cmfb 0        in_cmfb  dc 0 ac 0

* vref: its self-biased inverter, output vm into input vin
vp_vref in_vref  drv_vref dc 0 ac 0
ip_vref 0        in_vref  dc 0 ac 0

* load: the positive self-biased load of a bank, read node into its gates
vp_load in_load  drv_load dc 0 ac 0
ip_load 0        in_load  dc 0 ac 0

* rail: the stage-1 rail, replica half into the error inverter
vp_rail in_rail  drv_rail dc 0 ac 0
ip_rail 0        in_rail  dc 0 ac 0

.control
set num_threads=1
set loops = ( cmfb vref load rail )

let worst = 1000
foreach loop $loops

  * Middlebrook's general result, equal to Tian's: T = (Tv Ti - 1)/(Tv + Ti + 2)
  * with Tv = -v(drv)/v(in) under voltage injection and Ti the ratio of the
  * currents into the driving and input sides under current injection

  * voltage injection
  alter vp_$loop acmag = 1
  alter ip_$loop acmag = 0
  ac dec 100 10k 10g
  set vplot = $curplot
  let tv = -v(drv_$loop)/v(in_$loop)

  * current injection
  alter vp_$loop acmag = 0
  alter ip_$loop acmag = 1
  ac dec 100 10k 10g
  set iplot = $curplot
  let ti = i(vp_$loop)/(1 - i(vp_$loop))
  let tloop = (ti*{$vplot}.tv - 1)/(ti + {$vplot}.tv + 2)
  alter ip_$loop acmag = 0

  * unity-gain crossing, interpolated in log frequency
  let mag_db = db(tloop)
  let phase = 180/pi*cph(tloop)
  let dc_db = mag_db[0]
  let npts = length(mag_db)
  let k = 1
  let found = 0
  while k < npts
    if found = 0
      if mag_db[k-1] >= 0
        if mag_db[k] < 0
          let frac = mag_db[k-1]/(mag_db[k-1] - mag_db[k])
          let lf = log10(frequency[k-1]) + frac*(log10(frequency[k]) - log10(frequency[k-1]))
          let ugf = 10^lf
          let ph_ugf = phase[k-1] + frac*(phase[k] - phase[k-1])
          let found = 1
        end
      end
    end
    let k = k + 1
  end

  * a loop that never crosses 0 dB from above has no margin to report
  if found = 0
    echo "error: loop $loop has no unity-gain crossing"
    let pm = -180
    let ugf = 0
  else
    let pm = 180 + real(ph_ugf)
  end
  let ugf_mhz = real(ugf)/1e6
  let dc_gain = real(dc_db)
  echo "pm_{$loop}_deg = $&pm"
  echo "ugf_{$loop}_mhz = $&ugf_mhz"
  echo "dc_gain_{$loop}_db = $&dc_gain"
  if pm < worst
    let worst = pm
  end
  destroy $iplot
  destroy $vplot
end

echo "phase_margin_deg = $&worst"
.endc
.end
