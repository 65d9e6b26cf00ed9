* Matchline precharge and sense latch for one row, gated domain
.subckt lm_mlsense ml vrl go sclk park flag done vddv vss

* PRECHARGE
* gate taken straight from go, whose high level is vdd, so the device is off while go is high
* [gmid slow_hot pmos L=0.13 vgs=1.08: 100 uA/um]
xpre ml go vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* STRONGARM LATCH
* tail switch [gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um], 1.5 um for a faster decision
xt   tail sclk vss  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* input pair 1.2 um2 each, about 3.6 mV of threshold sigma per device
xi1  p1   ml   tail vss  sg13_lv_nmos w=4.0u l=0.3u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi2  p2   vrl  tail vss  sg13_lv_nmos w=4.0u l=0.3u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
* off gates closing both ends of each of the input pair's two diffusions, with tail on both sides
* The junction given is that of the four outer regions.
xid  tail vss  tail vss  sg13_lv_nmos w=4.0u l=0.3u  as=0 ad=1.36p ps=0 pd=8.72u
* cross-coupled pairs at L=0.25: at 0.13 um their length mismatch gave as much offset as the input pair
* The NMOS pair's threshold mismatch reaches the input at 0.87 of its value with 1.2 um devices
* and 0.70 with these, so it is 2.4 um wide (offset bench, typ, 10 mV on one gate).
xc1  outa outb p1   vss  sg13_lv_nmos w=2.4u l=0.25u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xc2  outb outa p2   vss  sg13_lv_nmos w=2.4u l=0.25u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* off gates that close the cross-coupled pair's shared diffusion, so both halves see the same
* neighbours. Their junctions are those of xc1 and xc2 and are counted there.
xcd1 p1   vss  vss  vss  sg13_lv_nmos w=2.4u l=0.25u as=0 ad=0 ps=0 pd=0
xcd2 p2   vss  vss  vss  sg13_lv_nmos w=2.4u l=0.25u as=0 ad=0 ps=0 pd=0
xcdo outa vss  outb vss  sg13_lv_nmos w=2.4u l=0.25u as=0 ad=0 ps=0 pd=0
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
* [inverter slow_hot FO1.7: 51.2 ps]
* The PMOS is four times the NMOS because only the rising sa or sb edge is timed. The drawn
* cell's sa and sb climb about 7 um between the NMOS and the PMOS, 3 um on each side of the
* well edge, and the wide PMOS wins back that wire on the done path.
xan  sa   outa vss  vss  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xap  sa   outa vddv vddv sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xbn  sb   outb vss  vss  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xbp  sb   outb vddv vddv sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* SR LATCH
* sa rises on a match and sets q, sb rises on a miss and clears it
* qb also carries the flag inverter [inverter slow_hot FO1.9: 53.4 ps]
* A miss is the slower flag edge, because q must fall before qb can rise through the series
* PMOS, and it sets the flags' lead on valid at fast_hot. xqn1 and the qb pull-up are wide for
* it. xbn2, which fights that pull-up while q falls, and the q pull-up, which no flag edge
* waits for but which loads sb and qb, are narrow.
xqn1 q    sb   vss  vss  sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xqn2 q    qb   vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqp1 q1   sb   vddv vddv sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.171p ps=2.48u pd=0.38u
xqp2 q    qb   q1   vddv sg13_lv_pmos w=0.9u l=0.13u as=0.171p ad=0.306p ps=0.38u pd=2.48u
xbn1 qb   sa   vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbn2 qb   q    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp1 qb1  sa   vddv vddv sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.342p ps=4.28u pd=0.38u
xbp2 qb   q    qb1  vddv sg13_lv_pmos w=1.8u l=0.13u as=0.342p ad=0.612p ps=0.38u pd=4.28u

* FLAG OUTPUT
xfn  flag qb   vss  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfp  flag qb   vddv vddv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
* xkq fights the SR latch's pull-ups on q. At 0.3 um it left q near 0.65 V at slow_cold with
* vddv still up, so the flag stayed high until the header went off.
xkq  q    park vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xkf  flag park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd  done park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lm_mlsense
