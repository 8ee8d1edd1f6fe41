* ------------------------------------------------------------------
* vref.spice: trip-point reference of the stage-2 inverter family
* ------------------------------------------------------------------
.subckt vref vm vin vdd vss

* replica of one enabled stage-2 inverter; the top joins vin to vm and
* the stability bench opens that loop
XMN   ns    vin   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMF   vm    vdd   ns    vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMP   pm    vin   ps    vdd   sky130_fd_pr__pfet_01v8     w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMQ   ps    vin   vdd   vdd   sky130_fd_pr__pfet_01v8     w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMH   vm    vss   pm    vdd   sky130_fd_pr__pfet_01v8     w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* 1 pF on vm, the trip point against which the benches read each level
XCM   vm    vss               sky130_fd_pr__cap_mim_m3_1  w=22 l=22

.ends vref
