* ------------------------------------------------------------------
* bank.spice: stage-2 storage bank of one path, both sides
* ------------------------------------------------------------------
.subckt bank inp inn
+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7
+ po0 po1 po2 po3 po4 po5 po6 po7
+ pob0 pob1 pob2 pob3 pob4 pob5 pob6 pob7
+ outp outn loadp loadn vdd vss

* Each cap y has a write switch (pi), a 250 fF MIM and a dynamic
* inverter whose footer (po) and header (pob) sit between it and the read
* node. The write switch is about 1/8 of the sampler's, since it has five
* slots to settle. The inverter core matches the load and the vref
* replica.

* Inverter sizes are set by the cap offset and gain budgets. The NMOS is
* lvt 12/0.75, 9 um2 at the W/L of two of the earlier 4/0.5. The PMOS must
* stay at L = 0.15, since pfet_01v8 at L = 0.18 already has a VT some
* 0.2 V higher and the family would then starve at ss_cold. Its area is
* taken instead as a stack of two 32/0.15 devices (P under Q), which has
* about the strength of one 16/0.15 and four times its area. The footer
* and header are switches in triode, sized to drop little.

* The footer and header are placed at the output, not at the rails. An
* idle inverter then has its NMOS and PMOS stack on, with every inner node
* held at a rail rather than floating. With the switches at the rails the
* stack's inner node kept a trace of the cap's earlier reads, and a cap
* read one frame after its write came back up to 1.3 mV off (bank bench
* at tt with code-1 read timing, schematic).

* ------------------------------------------------------------------
* positive side, read inverted onto outn
* ------------------------------------------------------------------

* cap 0
XWp0  inp  pi0  cp0  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp0  cp0  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp0  fp0  cp0  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp0  outn po0  fp0  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp0  mp0  cp0  hp0  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp0  hp0  cp0  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp0  outn pob0 mp0  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 1
XWp1  inp  pi1  cp1  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp1  cp1  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp1  fp1  cp1  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp1  outn po1  fp1  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp1  mp1  cp1  hp1  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp1  hp1  cp1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp1  outn pob1 mp1  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 2
XWp2  inp  pi2  cp2  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp2  cp2  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp2  fp2  cp2  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp2  outn po2  fp2  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp2  mp2  cp2  hp2  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp2  hp2  cp2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp2  outn pob2 mp2  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 3
XWp3  inp  pi3  cp3  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp3  cp3  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp3  fp3  cp3  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp3  outn po3  fp3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp3  mp3  cp3  hp3  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp3  hp3  cp3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp3  outn pob3 mp3  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 4
XWp4  inp  pi4  cp4  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp4  cp4  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp4  fp4  cp4  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp4  outn po4  fp4  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp4  mp4  cp4  hp4  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp4  hp4  cp4  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp4  outn pob4 mp4  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 5
XWp5  inp  pi5  cp5  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp5  cp5  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp5  fp5  cp5  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp5  outn po5  fp5  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp5  mp5  cp5  hp5  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp5  hp5  cp5  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp5  outn pob5 mp5  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 6
XWp6  inp  pi6  cp6  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp6  cp6  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp6  fp6  cp6  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp6  outn po6  fp6  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp6  mp6  cp6  hp6  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp6  hp6  cp6  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp6  outn pob6 mp6  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 7
XWp7  inp  pi7  cp7  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp7  cp7  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp7  fp7  cp7  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp7  outn po7  fp7  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp7  mp7  cp7  hp7  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp7  hp7  cp7  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp7  outn pob7 mp7  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* ------------------------------------------------------------------
* negative side, read inverted onto outp
* ------------------------------------------------------------------

* cap 0
XWn0  inn  pi0  cn0  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn0  cn0  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn0  fn0  cn0  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn0  outp po0  fn0  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn0  mn0  cn0  hn0  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn0  hn0  cn0  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn0  outp pob0 mn0  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 1
XWn1  inn  pi1  cn1  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn1  cn1  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn1  fn1  cn1  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn1  outp po1  fn1  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn1  mn1  cn1  hn1  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn1  hn1  cn1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn1  outp pob1 mn1  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 2
XWn2  inn  pi2  cn2  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn2  cn2  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn2  fn2  cn2  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn2  outp po2  fn2  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn2  mn2  cn2  hn2  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn2  hn2  cn2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn2  outp pob2 mn2  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 3
XWn3  inn  pi3  cn3  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn3  cn3  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn3  fn3  cn3  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn3  outp po3  fn3  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn3  mn3  cn3  hn3  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn3  hn3  cn3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn3  outp pob3 mn3  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 4
XWn4  inn  pi4  cn4  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn4  cn4  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn4  fn4  cn4  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn4  outp po4  fn4  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn4  mn4  cn4  hn4  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn4  hn4  cn4  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn4  outp pob4 mn4  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 5
XWn5  inn  pi5  cn5  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn5  cn5  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn5  fn5  cn5  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn5  outp po5  fn5  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn5  mn5  cn5  hn5  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn5  hn5  cn5  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn5  outp pob5 mn5  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 6
XWn6  inn  pi6  cn6  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn6  cn6  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn6  fn6  cn6  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn6  outp po6  fn6  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn6  mn6  cn6  hn6  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn6  hn6  cn6  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn6  outp pob6 mn6  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 7
XWn7  inn  pi7  cn7  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn7  cn7  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn7  fn7  cn7  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn7  outp po7  fn7  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn7  mn7  cn7  hn7  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn7  hn7  cn7  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn7  outp pob7 mn7  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* ------------------------------------------------------------------
* shared loads and read nodes
* ------------------------------------------------------------------

* The load's offset is common to the path's eight caps and is as large as
* an inverter's, which the offset tones cannot afford. While ww is high
* no inverter reads, so the load rests at its own trip point, and the
* series read cap of the recombiner stores that level ahead of stage 3.

* self-biased loads, an enabled inverter whose input (loadp, loadn) the
* top joins to its output, so the stage gain is -1 and the read node
* rests at V_M; the stability bench opens that loop
XLNp  lfp   loadp vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XLFp  outp  vdd   lfp  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XLPp  lmp   loadp lhp  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XLQp  lhp   loadp vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XLHp  outp  vss   lmp  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XLNn  lfn   loadn vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XLFn  outn  vdd   lfn  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XLPn  lmn   loadn lhn  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XLQn  lhn   loadn vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XLHn  outn  vss   lmn  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* read nodes, 250 fF each
XRCP  outp vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XRCN  outn vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11

.ends bank
