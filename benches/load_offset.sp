tiller-tap load offset bench: stage-2 load residual after the auto-zero
* ------------------------------------------------------------------
* load_offset.sp: load offset left at the stage-3 gates
* ------------------------------------------------------------------

* One bank and the recombiner's path 0, with mismatch. Cap 0 is written
* from V_M on both sides while ww holds every inverter off, and the
* coupling caps store the loads' trip points. After the reset opens, the
* gate difference is what the loads still add to the path offset, with
* the reset switches' charge. Cap 0 is read after that, so the second
* figure is the offset of the whole stage 2 at the stage-3 gates.
* Each gate is reset to its own drain, so during the reset the gates
* differ by what the pair itself needs (its offset, stored on purpose)
* and not by the loads' offset, which sits on the read side of the
* caps. The figures are therefore taken against the gate difference at
* the end of the reset: what the opening of the reset and the read add.

* ------------------------------------------------------------------
* supply, bias and V_M
* ------------------------------------------------------------------
vsup  vsup  0      {vdd}
iib   vsup  ibias  20u
xbias ibias vbn vbp vsup 0 bias
xvref vm vm vsup 0 vref

* ------------------------------------------------------------------
* windows, 100 ps edges
* ------------------------------------------------------------------

* reset 0 to 15 ns, then idle, cap 0 read from 20 ns
vww   ww    0      pwl(0 {vdd} 15n {vdd} 15.1n 0)
vpo   po0   0      pwl(0 0 20n 0 20.1n {vdd})
vpob  pob0  0      pwl(0 {vdd} 20n {vdd} 20.1n 0)
vpi   pi0   0      pwl(0 {vdd} 12n {vdd} 12.1n 0)
* path 0's drain goes to vdd 0.4 ns after its reset opens, as e3b_x
* does two gate delays after wr_x rises; paths 1 to 7 stay in reset
ve3b  e3b   0      pwl(0 0 15.4n 0 15.5n {vdd})

* ------------------------------------------------------------------
* bank and stage 3
* ------------------------------------------------------------------
xbank vm vm
+ pi0 0 0 0 0 0 0 0
+ po0 0 0 0 0 0 0 0
+ pob0 vsup vsup vsup vsup vsup vsup vsup
+ rdp rdn rdp rdn vsup 0 bank

xrec
+ rdp vm vm vm vm vm vm vm
+ rdn vm vm vm vm vm vm vm
+ 0 0 0 0 0 0 0 0
+ e3b 0 0 0 0 0 0 0
+ ww vsup vsup vsup vsup vsup vsup vsup
+ sump sumn vbp vsup 0 recombiner

* idle caps start at V_M
.ic v(xbank.cp1)=0.85 v(xbank.cp2)=0.85 v(xbank.cp3)=0.85 v(xbank.cp4)=0.85 v(xbank.cp5)=0.85 v(xbank.cp6)=0.85 v(xbank.cp7)=0.85
.ic v(xbank.cn1)=0.85 v(xbank.cn2)=0.85 v(xbank.cn3)=0.85 v(xbank.cn4)=0.85 v(xbank.cn5)=0.85 v(xbank.cn6)=0.85 v(xbank.cn7)=0.85

.option klu
.control
set num_threads=1
save v(rdp) v(rdn) v(xrec.gp0) v(xrec.gn0)
tran 20p 30n
let load = (v(rdp) - v(rdn)) * 1e3
let gate = (v(xrec.gp0) - v(xrec.gn0)) * 1e3
meas tran trip find load at = 14.5n
meas tran stored find gate at = 14.5n
meas tran idle_gate find gate at = 19.5n
meas tran read_gate find gate at = 29.5n
let idle = idle_gate - stored
let read = read_gate - stored
echo "pair_stored_mv = $&stored"
echo "load_trip_mv = $&trip"
echo "load_offset_mv = $&idle"
echo "stage2_offset_mv = $&read"
.endc
.end
