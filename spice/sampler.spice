* ------------------------------------------------------------------
* sampler.spice: stage-1 track and hold with CS buffer
* ------------------------------------------------------------------
.subckt sampler inp inn ck outp outn vdd vss

* sampling switches, lvt at L=0.5 for the lowest VT
XSP   inp   ck    hp    vss   sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=34.35 ps=46.4
XSN   inn   ck    hn    vss   sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=34.35 ps=46.4

* hold capacitors, 250 fF
XCP   hp    vss               sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XCN   hn    vss               sky130_fd_pr__cap_mim_m3_1  w=11 l=11

* CS buffers on NMOS diode loads, unity-gain pair
* Output polarity is inverted: hp drives outn.
XAP   outn  hp    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=1  nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
XLP   vdd   vdd   outn  vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=1  nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
XAN   outp  hn    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=1  nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
XLN   vdd   vdd   outp  vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=1  nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16

.ends sampler
