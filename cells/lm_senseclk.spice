* Replica matchline detector and sense-clock buffer, gated domain
.subckt lm_senseclk rml park sclk vddv vss

* DETECTOR
* skewed inverter: wide pull-up against a long, narrow pull-down puts the trip near 0.55 vddv at slow
* [gmid slow_hot pmos L=0.13 vgs=1.08: 100 uA/um] against [gmid slow_hot nmos L=2.0 vgs=1.08: 34.3 uA/um]
xdp det  rml  vddv vddv sg13_lv_pmos w=3.0u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xdn det  rml  vss  vss  sg13_lv_nmos w=0.15u l=2.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PARK GATE
* park holds sclk low. On a wake the replica line starts low, so without this gate the
* latches fire during the rail ramp and their outputs fight the park clamps for about 2 ns.
* [inverter slow_hot FO3.6: 72.1 ps]
xkn  parkb park vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkp  parkb park vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SENSE CLOCK BUFFER
* sclk carries 17 latch tails and reset gates and 10 fF of wire, about 120 fF
* NAND stage [inverter slow_hot FO4: 76.4 ps], output stage [inverter slow_hot FO6.3: 102 ps]
xbn1 detb det   nb1  vss  sg13_lv_nmos w=2.0u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u
xbn0 nb1  parkb vss  vss  sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=0.38u
xbp1 detb det   vddv vddv sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp0 detb parkb vddv vddv sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn2 sclk detb vss  vss  sg13_lv_nmos w=4.0u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbp2 sclk detb vddv vddv sg13_lv_pmos w=8.0u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
.ends lm_senseclk
