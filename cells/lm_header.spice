* Header switch, gate driver, clamp and decoupling of the gated rail
.subckt lm_header hdr_on vdd vddv vss

* BREAK BEFORE MAKE
* the header gate may fall only once the clamp gate is low, and the clamp gate may rise only once the header gate is high
* inverter PMOS are off in power-down [leakage fast_hot pmos 0.3/0.25: 0.68 nA]
xsc  cgb  cg     vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsc2 cgb  cg     vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsh  hgb  hg     vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsh2 hgb  hg     vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhn1 hgp  hdr_on hn  vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u
xhn2 hn   cgb    vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.38u
xhp1 hgp  hdr_on vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhp2 hgp  cgb    vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn1 cgp  hdr_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn2 cgp  hgb    vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp1 cn   hdr_on vdd vdd sg13_lv_pmos w=0.6u l=0.25u as=0.204p ad=0.114p ps=1.88u pd=0.38u
xcp2 cgp  hgb    cn  vdd sg13_lv_pmos w=0.6u l=0.25u as=0.114p ad=0.204p ps=0.38u pd=1.88u

* HEADER GATE DRIVER
* the header gate is about 0.4 pF; a moderate final stage limits the rush current at wake
* first stage [inverter slow_hot FO6.9: 108 ps], final pull-down [gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um]
xgn1 hgi  hgp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp1 hgi  hgp vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgn2 hg   hgi vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xgp2 hg   hgi vdd vdd sg13_lv_pmos w=4.0u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* CLAMP GATE DRIVER
* clamp gate about 7 fF [inverter slow_hot FO2.5 fall: 62.7 ps]
* xkp1 is off in power-down [leakage fast_hot pmos 1.0/0.25: 1.47 nA] per um
xkn1 cgi  cgp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkp1 cgi  cgp vdd vdd sg13_lv_pmos w=0.6u l=0.25u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkn2 cg   cgi vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkp2 cg   cgi vdd vdd sg13_lv_pmos w=1.2u l=0.25u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* HEADER
* 100 um at L=0.25 keeps the off current near 0.15 uA at fast_hot
* [leakage fast_hot pmos 1.0/0.25: 1.47 nA] per um, on current [gmid slow_hot pmos L=0.25 vgs=1.08: 55.8 uA/um]
xhdr vddv hg vdd vdd sg13_lv_pmos w=100u l=0.25u ng=50 as=19.6p ad=19.0p ps=123.6u pd=119.0u

* CLAMP
* [gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um]
xclp vddv cg vss vss sg13_lv_nmos w=4.0u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* DECOUPLING
* thin-oxide gate on the gated rail, about 2 pF; it draws no gate leakage in power-down, where vddv is clamped
xdcp vss vddv vss vss sg13_lv_nmos w=70u l=2.0u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
.ends lm_header
