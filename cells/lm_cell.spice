* TCAM bit cell, NOR type, 20 devices
.subckt lm_cell ml sl slb wl blx blxb bly blyb vdd vss

* X BIT
* pull-downs at minimum L, where the kit's off current is lowest at narrow width
* [leakage fast_hot nmos 0.15/0.13: 1.11 nA]
xnx  xb x  vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnxb x  xb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* long, weak pull-ups: at L=1.0 they leak 0.12 nA at fast_hot, and are easy to overwrite
* [gmid typ pmos L=1.0 vgs=1.2: 28 uA/um], taken at typ because the tables hold no sf corner
xpx  xb x  vdd vdd sg13_lv_pmos w=0.15u l=1.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpxb x  xb vdd vdd sg13_lv_pmos w=0.15u l=1.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* access as two minimum devices in series, which load the wordline as one 0.3 um device did
* In power-down the bit lines sit near vss, so one access device of each bit has the full
* supply across it. At narrow width one 0.15 um device leaks as much as one 0.3 um device
* [leakage fast_hot nmos 0.3/0.13: 1.07 nA], and two in series leak about a third of it.
xax   blx    wl xax_m  vss sg13_lv_nmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.38u pd=0.98u
xaxs  xax_m  wl x      vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.38u
xaxb  blxb   wl xaxb_m vss sg13_lv_nmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.38u pd=0.98u
xaxbs xaxb_m wl xb     vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.38u

* Y BIT
xny  yb y  vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnyb y  yb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpy  yb y  vdd vdd sg13_lv_pmos w=0.15u l=1.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpyb y  yb vdd vdd sg13_lv_pmos w=0.15u l=1.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xay   bly    wl xay_m  vss sg13_lv_nmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.38u pd=0.98u
xays  xay_m  wl y      vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.38u
xayb  blyb   wl xayb_m vss sg13_lv_nmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.38u pd=0.98u
xaybs xayb_m wl yb     vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.38u

* COMPARE STACKS
* data device on the matchline side, so that no internal node is shared onto a precharged ml
* The data device is 0.6 um and the search-line device 1.2 um. In power-down the data
* device's gate sits at vdd over ml and ny at vss, and its gate current grows with its area
* (0.8 um took the sleep current past 3 uA at fast_hot), while the search-line device's gate
* is low. The pair conducts about as a 0.8/0.8 stack and loads ml as a 0.6 one.
* [gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um]
xcy  ml  y   ny  vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u
xcsl ny  sl  vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=0.38u
xcx  ml  x   nx  vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u
xcsb nx  slb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=0.38u

* WIRE LOADS
* 0.2 fF/um over the 5.0 um by 3.0 um pitch; the matchline takes 0.25 fF/um, since the
* vss strip above it that cuts the neighbour coupling adds about 0.05 fF/um to ground
cml  ml   vss 1.25f
csl  sl   vss 0.6f
cslb slb  vss 0.6f
cwl  wl   vss 1.0f
cblx blx  vss 1.0f
cbxb blxb vss 1.0f
cbly bly  vss 1.0f
cbyb blyb vss 1.0f
.ends lm_cell
