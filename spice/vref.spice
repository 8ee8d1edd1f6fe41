* ------------------------------------------------------------------
* vref.spice: trip-point reference of the stage-2 inverter family
* ------------------------------------------------------------------
.subckt vref vm vin vdd vss

* replica of one enabled stage-2 inverter; the top joins vin to vm and
* the stability bench opens that loop
XMN   vm    vin   ns    vss   sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMF   ns    vdd   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP   vm    vin   ps    vdd   sky130_fd_pr__pfet_01v8     w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMH   ps    vss   vdd   vdd   sky130_fd_pr__pfet_01v8     w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* 1 pF holds vm against the input buffer's replica
XCM   vm    vss               sky130_fd_pr__cap_mim_m3_1  w=22 l=22

.ends vref
