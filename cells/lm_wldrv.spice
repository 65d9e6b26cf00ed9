* Wordline driver, one per row
.subckt lm_wldrv wl_en wl vdd vss

* PREDRIVER
xn1 wlb wl_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1 wlb wl_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* OUTPUT
* wl carries 64 access gates and 16 fF of wire, about 70 fF
* pull-down sized to end the pulse quickly, so the row closes before the bit lines move
xn2 wl wlb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* pull-up at L=0.25, since it is off in power-down and rise time is not critical
xp2 wl wlb vdd vdd sg13_lv_pmos w=1.0u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lm_wldrv
