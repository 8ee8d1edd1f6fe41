* ------------------------------------------------------------------
* bias.spice: ibias master mirror and PMOS bias
* ------------------------------------------------------------------
.subckt bias ibias vbn vbp vdd vss

* ibias master
XM1   ibias ibias vss   vss   sky130_fd_pr__nfet_01v8     w=4  l=2  ad=1.16 as=1.16 pd=8.58  ps=8.58

* filtered gate line, 10 kohm and 2 pF
XRF   ibias vbn   vss         sky130_fd_pr__res_high_po   w=0.35 l=9
XCF   vbn   vss               sky130_fd_pr__cap_mim_m3_1  w=31 l=31

* PMOS bias, 40 uA into a w=16 l=1 diode, so 10 uA per w=4 l=1 copy
* 40 uA rather than 10 charges the PMOS gates within 50 ns at power-up.
XM2   vbp   vbn   vss   vss   sky130_fd_pr__nfet_01v8     w=8  l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3   vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=16 l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58
XCP   vbp   vdd               sky130_fd_pr__cap_mim_m3_1  w=22 l=22

.ends bias
