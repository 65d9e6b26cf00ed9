* Replica matchline detector and sense-clock buffer, gated domain
.subckt lm_senseclk rml sclk vddv vss

* DETECTOR
* skewed inverter: wide pull-up against a long, narrow pull-down puts the trip near 0.55 vddv at slow
xdp det  rml  vddv vddv sg13_lv_pmos w=3.0u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xdn det  rml  vss  vss  sg13_lv_nmos w=0.15u l=2.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SENSE CLOCK BUFFER
* sclk carries 17 latch tails and reset gates and 10 fF of wire, about 120 fF
xbn1 detb det  vss  vss  sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1 detb det  vddv vddv sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn2 sclk detb vss  vss  sg13_lv_nmos w=4.0u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbp2 sclk detb vddv vddv sg13_lv_pmos w=8.0u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
.ends lm_senseclk
