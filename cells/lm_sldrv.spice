* Search-line driver pair with its key latch, one column, gated domain
.subckt lm_sldrv key go park sl slb vddv vss

* KEY LATCH
* open while go is low, closed while go is high, so a key that moves after search falls
* cannot reach a running search; kept in the gated domain, where it draws nothing in power-down
* clocked stage [inverter slow_hot FO5.3: 90.7 ps], keyt inverter [inverter slow_hot FO2: 54.6 ps]
xng  gob  go   vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpg  gob  go   vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni1 ni1  key  vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u
xni2 keyb gob  ni1  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u
xpi1 pi1  key  vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.38u
xpi2 keyb go   pi1  vddv sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u
xnk  keyt keyb vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpk  keyt keyb vddv vddv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* weak feedback, enabled only while go is high
xnf1 nf1  keyt vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.38u
xnf2 keyb go   nf1  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.38u pd=0.98u
xpf1 pf1  keyt vddv vddv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.38u
xpf2 keyb gob  pf1  vddv sg13_lv_pmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.38u pd=0.98u

* ENABLE GATES
* keyt and keyb settle before go arrives, so neither line pulses on a stale bit
* [inverter slow_hot FO3.3: 68.8 ps]
xna1 sln  go   na1  vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=0.38u pd=3.08u
xna2 na1  keyt vss  vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=0.38u
xpa1 sln  go   vddv vddv sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpa2 sln  keyt vddv vddv sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnb1 slbn go   nb1  vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=0.38u pd=3.08u
xnb2 nb1  keyb vss  vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=0.38u
xpb1 slbn go   vddv vddv sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpb2 slbn keyb vddv vddv sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* LINE DRIVERS
* each line carries 17 compare gates of 1.2 um and 10 fF of wire, about 40 fF
* [inverter slow_hot FO7.3: 113 ps]
xns  sl  sln  vss  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xps  sl  sln  vddv vddv sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnsb slb slbn vss  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpsb slb slbn vddv vddv sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PARK
* driven from the always-on side, so both lines stay low while vddv is clamped or ramping
* [gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um]
xkp  sl  park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkpb slb park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lm_sldrv
