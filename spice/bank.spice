* ------------------------------------------------------------------
* bank.spice: stage-2 storage bank of one path, both sides
* ------------------------------------------------------------------
.subckt bank inp inn
+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7
+ po0 po1 po2 po3 po4 po5 po6 po7
+ pob0 pob1 pob2 pob3 pob4 pob5 pob6 pob7
+ outp outn loadp loadn vdd vss

* Each cap y has a write switch (pi), a 250 fF MIM and a dynamic
* inverter with a footer (po) and a header (pob). The write switch
* is about 1/8 of the sampler's, since it has five slots to settle.
* The inverter core matches the load and the vref replica.

* Inverter sizes are set by the cap offset and gain budgets. The NMOS is
* lvt 12/0.75, 9 um2 at the W/L of two of the earlier 4/0.5. The PMOS must
* stay at L = 0.15, since pfet_01v8 at L = 0.18 already has a VT some
* 0.2 V higher and the family would then starve at ss_cold. Its area is
* taken instead as a stack of two 32/0.15 devices (P over Q), which has
* about the strength of one 16/0.15 and four times its area. The footer and
* header are switches in triode, sized to drop little.

* ------------------------------------------------------------------
* positive side, read inverted onto outn
* ------------------------------------------------------------------

* cap 0
XWp0  inp  pi0  cp0  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp0  cp0  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp0  outn cp0  fp0  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp0  fp0  po0  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp0  outn cp0  mp0  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp0  mp0  cp0  hp0  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp0  hp0  pob0 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 1
XWp1  inp  pi1  cp1  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp1  cp1  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp1  outn cp1  fp1  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp1  fp1  po1  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp1  outn cp1  mp1  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp1  mp1  cp1  hp1  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp1  hp1  pob1 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 2
XWp2  inp  pi2  cp2  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp2  cp2  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp2  outn cp2  fp2  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp2  fp2  po2  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp2  outn cp2  mp2  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp2  mp2  cp2  hp2  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp2  hp2  pob2 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 3
XWp3  inp  pi3  cp3  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp3  cp3  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp3  outn cp3  fp3  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp3  fp3  po3  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp3  outn cp3  mp3  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp3  mp3  cp3  hp3  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp3  hp3  pob3 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 4
XWp4  inp  pi4  cp4  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp4  cp4  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp4  outn cp4  fp4  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp4  fp4  po4  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp4  outn cp4  mp4  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp4  mp4  cp4  hp4  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp4  hp4  pob4 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 5
XWp5  inp  pi5  cp5  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp5  cp5  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp5  outn cp5  fp5  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp5  fp5  po5  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp5  outn cp5  mp5  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp5  mp5  cp5  hp5  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp5  hp5  pob5 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 6
XWp6  inp  pi6  cp6  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp6  cp6  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp6  outn cp6  fp6  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp6  fp6  po6  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp6  outn cp6  mp6  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp6  mp6  cp6  hp6  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp6  hp6  pob6 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 7
XWp7  inp  pi7  cp7  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCp7  cp7  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNp7  outn cp7  fp7  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFp7  fp7  po7  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPp7  outn cp7  mp7  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQp7  mp7  cp7  hp7  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHp7  hp7  pob7 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* ------------------------------------------------------------------
* negative side, read inverted onto outp
* ------------------------------------------------------------------

* cap 0
XWn0  inn  pi0  cn0  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn0  cn0  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn0  outp cn0  fn0  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn0  fn0  po0  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn0  outp cn0  mn0  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn0  mn0  cn0  hn0  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn0  hn0  pob0 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 1
XWn1  inn  pi1  cn1  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn1  cn1  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn1  outp cn1  fn1  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn1  fn1  po1  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn1  outp cn1  mn1  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn1  mn1  cn1  hn1  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn1  hn1  pob1 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 2
XWn2  inn  pi2  cn2  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn2  cn2  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn2  outp cn2  fn2  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn2  fn2  po2  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn2  outp cn2  mn2  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn2  mn2  cn2  hn2  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn2  hn2  pob2 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 3
XWn3  inn  pi3  cn3  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn3  cn3  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn3  outp cn3  fn3  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn3  fn3  po3  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn3  outp cn3  mn3  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn3  mn3  cn3  hn3  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn3  hn3  pob3 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 4
XWn4  inn  pi4  cn4  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn4  cn4  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn4  outp cn4  fn4  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn4  fn4  po4  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn4  outp cn4  mn4  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn4  mn4  cn4  hn4  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn4  hn4  pob4 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 5
XWn5  inn  pi5  cn5  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn5  cn5  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn5  outp cn5  fn5  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn5  fn5  po5  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn5  outp cn5  mn5  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn5  mn5  cn5  hn5  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn5  hn5  pob5 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 6
XWn6  inn  pi6  cn6  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn6  cn6  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn6  outp cn6  fn6  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn6  fn6  po6  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn6  outp cn6  mn6  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn6  mn6  cn6  hn6  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn6  hn6  pob6 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cap 7
XWn7  inn  pi7  cn7  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XCn7  cn7  vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XNn7  outp cn7  fn7  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XFn7  fn7  po7  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XPn7  outp cn7  mn7  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XQn7  mn7  cn7  hn7  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XHn7  hn7  pob7 vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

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
XLNp  outp loadp lfp  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XLFp  lfp  vdd  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XLPp  outp loadp lmp  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XLQp  lmp  loadp lhp  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XLHp  lhp  vss  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XLNn  outn loadn lfn  vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=1.74 as=3.48 pd=12.58 ps=25.16
XLFn  lfn  vdd  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=2.32 as=4.64 pd=16.58 ps=33.16
XLPn  outn loadn lmn  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XLQn  lmn  loadn lhn  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
XLHn  lhn  vss  vdd  vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74

* read nodes, 250 fF each
XRCP  outp vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11
XRCN  outn vss             sky130_fd_pr__cap_mim_m3_1  w=11 l=11

.ends bank
