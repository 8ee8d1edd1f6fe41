tiller-tap load offset bench: stage-2 load and stage offset of one bank
* ------------------------------------------------------------------
* load_offset.sp: offset of the stage-2 loads with mismatch
* ------------------------------------------------------------------

* One bank, both sides written from the same 0.9 V, with mismatch. With every
* inverter off the read nodes rest at the loads' own trip points, so their
* difference is the load offset. With cap 0's inverter on it is the offset of
* the whole stage.
vsup  vsup 0 {vdd}
vin   in 0 0.9
vpo   po0 0 0
vpob  pob0 0 {vdd}
xbank in in
+ vsup 0 0 0 0 0 0 0
+ po0 0 0 0 0 0 0 0
+ pob0 vsup vsup vsup vsup vsup vsup vsup
+ rdp rdn rdp rdn vsup 0 bank

.control
set num_threads=1
op
let load = (v(rdp) - v(rdn)) * 1e3
echo "load_offset_mv = $&load"
let supply = v(vsup)
alter vpo dc = $&supply
alter vpob dc = 0
op
let stage = (v(rdp) - v(rdn)) * 1e3
echo "stage2_offset_mv = $&stage"
.endc
.end
