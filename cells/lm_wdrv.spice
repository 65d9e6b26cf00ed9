* Bit-line drivers for one column, both pairs low when idle
.subckt lm_wdrv wen wdata wcare blx blxb bly blyb vddv vss

* On the gated rail, so they draw nothing in power-down whatever the pins do. The bit lines
* then sink to vss with the rail, as they sit when idle, and the wordlines stay low.

* ENCODING
* stored 0 is x=0 y=1, stored 1 is x=1 y=0, wcare low stores x=y=0
* NMOS at minimum L, where their off current is lowest, and PMOS at L=0.25
* [leakage fast_hot nmos 0.3/0.13: 1.07 nA] [leakage fast_hot pmos 0.3/0.25: 0.68 nA]
xnd  datab wdata vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd  datab wdata vddv vddv sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnxa xb    wcare sx  vss sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u
xnxb sx    wdata vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u
xpxa xb    wcare vddv vddv sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpxb xb    wdata vddv vddv sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnya yb    wcare sy  vss sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u
xnyb sy    datab vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u
xpya yb    wcare vddv vddv sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpyb yb    datab vddv vddv sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnx  x     xb    vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpx  x     xb    vddv vddv sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xny  y     yb    vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpy  y     yb    vddv vddv sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ENABLE
* wenb carries the eight enable gates, about 15 fF [inverter slow_hot FO10: 143 ps]
xnw  wenb  wen   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpw  wenb  wen   vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* OUTPUT NOR GATES
* each bit line carries 16 access junctions and 16 fF of wire, about 21 fF
* On blxb and blyb the data device is on while idle, which leaves the enable device alone
* against the full supply, so every enable device is at L=0.25.
* [leakage fast_hot pmos 1.0/0.25: 1.47 nA] against [leakage fast_hot pmos 1.0/0.13: 8.16 nA]
* pull-downs as wide as the reference NMOS [inverter slow_hot FO8.9 fall: 136 ps]
xn1a blx  wenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1b blx  xb   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1a p1   wenb vddv vddv sg13_lv_pmos w=1.0u l=0.25u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xp1b blx  xb   p1  vddv sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u
xn2a blxb wenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2b blxb x    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2a p2   wenb vddv vddv sg13_lv_pmos w=1.0u l=0.25u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xp2b blxb x    p2  vddv sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u
xn3a bly  wenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3b bly  yb   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp3a p3   wenb vddv vddv sg13_lv_pmos w=1.0u l=0.25u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xp3b bly  yb   p3  vddv sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u
xn4a blyb wenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn4b blyb y    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp4a p4   wenb vddv vddv sg13_lv_pmos w=1.0u l=0.25u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xp4b blyb y    p4  vddv sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u
.ends lm_wdrv
