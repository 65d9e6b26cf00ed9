* Wake detector: Schmitt trigger on the gated rail, always-on supply, cleared while the header is off
.subckt lm_wakedet vddv hdr_on wake_ok vdd vss

* INPUT STACKS
* long, weak xn1 [gmid slow_hot nmos L=2.0 vgs=1.08: 34.3 uA/um]
xp1 pm  vddv vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u
xp2 z   vddv pm  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u
xn2 z   vddv nm  vss sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u
xn1 nm  vddv nr  vss sg13_lv_nmos w=0.15u l=2.0u as=0.029p ad=0.029p ps=0.38u pd=0.38u

* FEEDBACK
* strong source follower on nm against the long xn1 lifts the rising threshold near 0.9 vdd
* [gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um]
xn3 vdd z   nm  vss sg13_lv_nmos w=2.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 vss z   pm  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CLEAR
* hdr_on low opens the pull-down stack and forces z high, so vddv must cross the rising threshold again
xnr nr  hdr_on vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr z   hdr_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT
xon wake_ok z vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xop wake_ok z vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lm_wakedet
