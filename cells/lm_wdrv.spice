* Bit-line drivers for one column, both pairs low when idle
.subckt lm_wdrv wen wdata wcare blx blxb bly blyb vdd vss

* ENCODING
* stored 0 is x=0 y=1, stored 1 is x=1 y=0, wcare low stores x=y=0
xnd  datab wdata vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd  datab wdata vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnxa xb    wcare sx  vss sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u
xnxb sx    wdata vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u
xpxa xb    wcare vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpxb xb    wdata vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnya yb    wcare sy  vss sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u
xnyb sy    datab vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u
xpya yb    wcare vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpyb yb    datab vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnx  x     xb    vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpx  x     xb    vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xny  y     yb    vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpy  y     yb    vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ENABLE
xnw  wenb  wen   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpw  wenb  wen   vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* OUTPUT NOR GATES
* each bit line carries 16 access junctions and 16 fF of wire, about 21 fF
* the series pull-ups are off in power-down, where their stack keeps the leakage low
xn1a blx  wenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1b blx  xb   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1a p1   wenb vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xp1b blx  xb   p1  vdd sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u
xn2a blxb wenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2b blxb x    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2a p2   wenb vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xp2b blxb x    p2  vdd sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u
xn3a bly  wenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3b bly  yb   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp3a p3   wenb vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xp3b bly  yb   p3  vdd sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u
xn4a blyb wenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn4b blyb y    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp4a p4   wenb vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xp4b blyb y    p4  vdd sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u
.ends lm_wdrv
