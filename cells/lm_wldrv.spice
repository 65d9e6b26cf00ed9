* Wordline driver, one per row
.subckt lm_wldrv wl_en_n wl vddv vss

* OUTPUT
* wl carries 64 access gates and 16 fF of wire, about 70 fF; the controller's NAND drives it
* pull-down sized to end the pulse quickly, so the row closes before the bit lines move
* [inverter slow_hot FO9.9 fall: 148 ps]
xn2 wl wl_en_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* pull-up at L=0.25 and on the gated rail: in power-down the pull-down holds wl low and the
* pull-up leaks nothing, and writes are honoured only while the rail is up
* [leakage fast_hot pmos 1.0/0.25: 1.47 nA]
xp2 wl wl_en_n vddv vddv sg13_lv_pmos w=1.0u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lm_wldrv
