* ------------------------------------------------------------------
* driver.spice: output driver with common-mode feedback
* ------------------------------------------------------------------

.subckt driver sump sumn outp outn vdd vss vbn cmo cmi

* cmo (sensed output common mode) and cmi (CMFB amplifier input) are
* joined in the top cell. The stability bench opens the loop there with
* every real load in place.

* ------------------------------------------------------------------
* Bias from vbn
* ------------------------------------------------------------------

* PMOS reference, 20 uA
* two vbn unit copies
xbr   pref     vbn      vss      vss  sky130_fd_pr__nfet_01v8     w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2
* 4.9 kohm, about 0.1 V at 20 uA, same drop as every pref copy
xrbr  vdd      pref_s   sky130_fd_pr__res_generic_po  w=1 l=102
* 5 uA/um at L = 0.25 keeps pref above 0.3 V at ss_cold
xbd   pref     pref     pref_s   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.25 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2

* Local NMOS reference, 100 uA
* The tails hang on nref, not on vbn, to keep 4 pF of gate off the bias
* line: at 10 uA that load alone took 300 ns to slew after power-up.
* 980 ohm, 0.1 V at 100 uA
xrnf  vdd      nref_s   sky130_fd_pr__res_generic_po  w=1 l=20.4
* ten pref units
xnf   nref     pref     nref_s   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.25 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=10
* ten vbn units, so nref sits at the vbn density
xnd   nref     nref     vss      vss  sky130_fd_pr__nfet_01v8     w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=10

* NMOS gate bias, replica of the input NMOS at 100 uA
* 980 ohm, 0.1 V at 100 uA
xrbf  vdd      nbias_s  sky130_fd_pr__res_generic_po  w=1 l=20.4
* ten pref units; 100 uA keeps nbias stiff while the gates charge
xbf   nbias    pref     nbias_s  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.25 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=10
* input NMOS density, 9.9 uA/um
xbn   nbias    nbias    nbias_l  vss  sky130_fd_pr__nfet_01v8     w=4.8 l=0.18 ad=1.39 as=1.39 pd=10.18 ps=10.18 m=2
* 3.9 kohm with its head puts the tail drains near 0.38 V
xrbn  nbias_l  vss      vss  sky130_fd_pr__res_high_po   w=0.35 l=3.3

* PMOS gate bias, replica of the input PMOS at 60 uA
* four times the source resistor of the input PMOS
xrbp  vdd      pbias_s  sky130_fd_pr__res_generic_po  w=1 l=64
* a quarter of the input PMOS
xbp   pbias    pbias    pbias_s  vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2
* six vbn units
xbs   pbias    vbn      vss      vss  sky130_fd_pr__nfet_01v8     w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=6

* ------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------

* Top plate (c0) on the sum node and bottom plate (c1) on the gate, so
* the bottom-plate substrate capacitance stays off the 100 fF budget.
* 3 pF: kT/C of the NMOS gates, the largest share of the gain
xcnp  sumn     ngate_p  sky130_fd_pr__cap_mim_m3_1    w=39 l=39
xcnn  sump     ngate_n  sky130_fd_pr__cap_mim_m3_1    w=39 l=39
* 1.5 pF: the PMOS carries a fifth of the gain
xcpp  sumn     pgate_p  sky130_fd_pr__cap_mim_m3_1    w=27 l=28
xcpn  sump     pgate_n  sky130_fd_pr__cap_mim_m3_1    w=27 l=28
* 35 kohm with 3 pF: gain corner 1.5 MHz at tt and 1.8 MHz at ff_hot
xrnp  nbias    ngate_p  vss  sky130_fd_pr__res_high_po   w=0.35 l=35
xrnn  nbias    ngate_n  vss  sky130_fd_pr__res_high_po   w=0.35 l=35
* 53 kohm with 1.5 pF: shorter time constant, the PMOS gates start up to 1.3 V off
xrpp  pbias    pgate_p  vss  sky130_fd_pr__res_high_po   w=0.35 l=53
xrpn  pbias    pgate_n  vss  sky130_fd_pr__res_high_po   w=0.35 l=53

* fast settle at power-up
* Diode pairs across the bias resistors conduct only for several hundred
* mV, far above the signal; without them the sum nodes, which rise with
* the supply, left the NMOS gates 1 us to settle in the whole tap.
xfnpa nbias    nbias    ngate_p  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfnpb ngate_p  ngate_p  nbias    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfnna nbias    nbias    ngate_n  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfnnb ngate_n  ngate_n  nbias    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfppa pbias    pbias    pgate_p  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfppb pgate_p  pgate_p  pbias    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfpna pbias    pbias    pgate_n  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfpnb pgate_n  pgate_n  pbias    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* Pull-down: degenerated NMOS pair
* ------------------------------------------------------------------

* 48 um at L = 0.18: gm 6.8 mS at 0.47 mA inside the 100 fF sum-node budget
xnp   outp     ngate_p  nsrc_p   vss  sky130_fd_pr__nfet_01v8     w=6   l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8
xnn   outn     ngate_n  nsrc_n   vss  sky130_fd_pr__nfet_01v8     w=6   l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8
* fifty nref units, 0.47 mA at tt
xtp   nsrc_p   nref     vss      vss  sky130_fd_pr__nfet_01v8     w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=50
xtn   nsrc_n   nref     vss      vss  sky130_fd_pr__nfet_01v8     w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=50
* 420 ohm against the 580 ohm load resistors sets the gain; same poly, so the
* ratio holds over corners
xrs   nsrc_p   nsrc_n   sky130_fd_pr__res_generic_po  w=1 l=8.7
* 1.1 pF: the zero cancels the output pole, flat within 0.15 dB to 120 MHz
xcs   nsrc_p   nsrc_n   sky130_fd_pr__cap_mim_m3_1    w=25 l=22

* ------------------------------------------------------------------
* Pull-up: driven PMOS and fixed current
* ------------------------------------------------------------------

* 32 um at L = 0.15, 0.22 mA: a fifth of the gain, VSG below 1.15 V at ss_cold
xpp   outp     pgate_p  psrc_p   vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=8
xpn   outn     pgate_n  psrc_n   vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=8
* 770 ohm degeneration: 0.17 V drop leaves the pbias sink 0.32 V at ss_cold
xrdp  vdd      psrc_p   sky130_fd_pr__res_generic_po  w=1 l=16
xrdn  vdd      psrc_n   sky130_fd_pr__res_generic_po  w=1 l=16
* 0.26 pF: zero near that of the NMOS pair
xcd   psrc_p   psrc_n   sky130_fd_pr__cap_mim_m3_1    w=15 l=8.5
* 113 ohm, 0.1 V at 0.84 mA, as on every pref copy
xrfp  vdd      fsrc_p   sky130_fd_pr__res_generic_po  w=4 l=9.4
xrfn  vdd      fsrc_n   sky130_fd_pr__res_generic_po  w=4 l=9.4
* 84 pref units, 0.84 mA: with the driven PMOS it feeds the tail, the load
* and the CMFB pull-down
xfp   outp     pref     fsrc_p   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.25 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=84
xfn   outn     pref     fsrc_n   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.25 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=84

* ------------------------------------------------------------------
* Load and common-mode sense
* ------------------------------------------------------------------

* 580 ohm each: about 400 ohm per side with the 2 kohm load, output pole
* near 350 MHz
xhp   outp     cmo      sky130_fd_pr__res_generic_po  w=1 l=12
xhn   cmo      outn     sky130_fd_pr__res_generic_po  w=1 l=12

* ------------------------------------------------------------------
* Common-mode reference, 0.9 V
* ------------------------------------------------------------------

* The level is the VGS of an NMOS diode fed from ibias, so neither the
* supply nor a poly resistor sets it. A divider level follows the resistor
* corner against a current that does not.
* two vbn units
xrs1  vref_m   vbn      vss      vss  sky130_fd_pr__nfet_01v8     w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2
* L = 1 for a 10 uA copy that holds with 0.65 to 1.15 V across it
xrs2  vref_m   vref_m   vdd      vdd  sky130_fd_pr__pfet_01v8     w=4   l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2
xri   vref     vref_m   vdd      vdd  sky130_fd_pr__pfet_01v8     w=4   l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
* 17 uA/sq at L = 4: VGS near 0.9 V with the smallest spread over corners
xrd   vref     vref     vss      vss  sky130_fd_pr__nfet_01v8     w=2.4 l=4    ad=0.70 as=0.70 pd=5.38  ps=5.38

* ------------------------------------------------------------------
* CMFB amplifier
* ------------------------------------------------------------------

* The amplifier drives an NMOS diode through a folded PMOS source, not a
* PMOS diode: a PMOS diode over the lvt pair leaves the pair in triode at
* ss_cold.
* 240 um lvt at 0.15 mA each: weak inversion, VGS 0.62 V at ss_cold
xa1   cmctl    vref     cmtail   vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 m=24
xa2   cmdump   cmi      cmtail   vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 m=24
* holds the xa2 drain near the xa1 drain to keep the DIBL offset small
xdm   vdd      vdd      cmdump   vss  sky130_fd_pr__nfet_01v8     w=2   l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58  m=6
* 0.3 mA tail, thirty nref units
xat   cmtail   nref     vss      vss  sky130_fd_pr__nfet_01v8     w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=30
* 490 ohm, 0.1 V at 0.2 mA
xrfa  vdd      cmfold_s sky130_fd_pr__res_generic_po  w=1 l=10.2
* 0.2 mA: half the tail plus 50 uA for the diode at balance
xfa   cmctl    pref     cmfold_s vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.25 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=20
* L = 1 for low flicker noise at the outputs
xqd   cmctl    cmctl    vss      vss  sky130_fd_pr__nfet_01v8     w=2   l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2

* CMFB pull-down, three times the diode: 0.15 mA per side at balance
xqp   outp     cmctl    vss      vss  sky130_fd_pr__nfet_01v8     w=2   l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=6
xqn   outn     cmctl    vss      vss  sky130_fd_pr__nfet_01v8     w=2   l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=6

.ends driver
