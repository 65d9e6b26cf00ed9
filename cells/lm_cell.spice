* TCAM bit cell, NOR type, 16 devices
.subckt lm_cell ml sl slb wl blx blxb bly blyb vdd vss

* X BIT
* pull-downs at minimum L, where the kit's off current is lowest at narrow width
xnx  xb x  vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnxb x  xb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* long, weak pull-ups: low leakage, and easy to overwrite
xpx  xb x  vdd vdd sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpxb x  xb vdd vdd sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* access twice the pull-up width, for write margin at sf
xax  blx  wl x  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xaxb blxb wl xb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Y BIT
xny  yb y  vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnyb y  yb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpy  yb y  vdd vdd sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpyb y  yb vdd vdd sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xay  bly  wl y  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xayb blyb wl yb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COMPARE STACKS
* data device on the matchline side, so that no internal node is shared onto a precharged ml
* 0.4 um stacks discharge a 40 fF matchline by 0.5 V in about 0.25 ns at slow
xcy  ml  y   ny  vss sg13_lv_nmos w=0.4u l=0.13u as=0.076p ad=0.136p ps=0.38u pd=1.48u
xcsl ny  sl  vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.38u
xcx  ml  x   nx  vss sg13_lv_nmos w=0.4u l=0.13u as=0.076p ad=0.136p ps=0.38u pd=1.48u
xcsb nx  slb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.38u

* WIRE LOADS
* 0.2 fF/um over the 5.0 um by 3.0 um pitch
cml  ml   vss 1.0f
csl  sl   vss 0.6f
cslb slb  vss 0.6f
cwl  wl   vss 1.0f
cblx blx  vss 1.0f
cbxb blxb vss 1.0f
cbly bly  vss 1.0f
cbyb blyb vss 1.0f
.ends lm_cell
