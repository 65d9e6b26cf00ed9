* Matchline precharge and sense latch for one row, gated domain
.subckt lm_mlsense ml vref go sclk park flag done vddv vss

* PRECHARGE
* gate taken straight from go, whose high level is vdd, so the device is off while go is high
* [gmid slow_hot pmos L=0.13 vgs=1.08: 100 uA/um]
xpre ml go vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* LOCAL REFERENCE
* The tail step kicks the floating matchline down through the input gate. A 50 kohm, 30 fF
* copy of that impedance on the reference side makes the kick common mode; vref recovers
* with tau near 1.5 ns between searches.
xrr vref vrl vss rhigh w=0.5u l=17u
xcr vrl vss cap_cmim w=4.5u l=4.5u

* STRONGARM LATCH
* tail switch [gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um]
xt   tail sclk vss  vss  sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input pair 0.6 um2 each, about 5 mV of threshold sigma per device
xi1  p1   ml   tail vss  sg13_lv_nmos w=2.0u l=0.3u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2  p2   vrl  tail vss  sg13_lv_nmos w=2.0u l=0.3u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled pairs at L=0.25: at 0.13 um their length mismatch gave as much offset as the input pair
xc1  outa outb p1   vss  sg13_lv_nmos w=1.2u l=0.25u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xc2  outb outa p2   vss  sg13_lv_nmos w=1.2u l=0.25u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xl1  outa outb vddv vddv sg13_lv_pmos w=1.2u l=0.25u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xl2  outb outa vddv vddv sg13_lv_pmos w=1.2u l=0.25u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* reset switches [gmid slow_hot pmos L=0.13 vgs=1.08: 100 uA/um]
xr1  outa sclk vddv vddv sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xr2  outb sclk vddv vddv sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xr3  p1   sclk vddv vddv sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xr4  p2   sclk vddv vddv sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* OUTPUT BUFFERS
* equal, state-free loads on both latch outputs; an SR latch hung directly on them shifted
* the threshold by about 30 mV depending on the last decision
* [inverter slow_hot FO1: 43.2 ps]
xan  sa   outa vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xap  sa   outa vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbn  sb   outb vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp  sb   outb vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SR LATCH
* sa rises on a match and sets q, sb rises on a miss and clears it
* qb also carries the flag inverter [inverter slow_hot FO3.9: 75.3 ps]
xqn1 q    sb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqn2 q    qb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqp1 q1   sb   vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.38u
xqp2 q    qb   q1   vddv sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u
xbn1 qb   sa   vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn2 qb   q    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp1 qb1  sa   vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.38u
xbp2 qb   q    qb1  vddv sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u

* FLAG OUTPUT
xfn  flag qb   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfp  flag qb   vddv vddv sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DONE OUTPUT
* decided once sa or sb is high. A NAND on outa and outb was tried and fired later, since its
* PMOS waits for the latch node to fall past a threshold below vddv.
xdn1 nd   sa   vss  vss  sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdn2 nd   sb   vss  vss  sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdp1 nd1  sa   vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.38u
xdp2 nd   sb   nd1  vddv sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u
xon  done nd   vss  vss  sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop  done nd   vddv vddv sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PARK
* park also clears q, so the flag reads miss from the end of park until the first decision
* [gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um]
xkq  q    park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf  flag park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd  done park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lm_mlsense
