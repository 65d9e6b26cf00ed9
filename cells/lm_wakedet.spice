* Wake detector: gated rail against vdd through matched dividers, latched until the header switches off
.subckt lm_wakedet vddv hdr_on wake_ok vdd vss

* DIVIDERS
* 0.75 of vddv against 0.7125 of vdd sets the rising threshold at 0.95 vdd by a resistor ratio
* both legs are 16 um of rhigh, so their heads match; switched off once armed or cleared
* switches off in power-down at L=0.25 [leakage fast_hot pmos 1.0/0.25: 1.47 nA], 8.2 nA at L=0.13
xda da  arm_n vddv vdd sg13_lv_pmos w=2.0u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdb db  arm_n vdd  vdd sg13_lv_pmos w=2.0u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra1 da  ina vss rhigh w=0.5u l=4u
xra2 ina vss vss rhigh w=0.5u l=12u
xrb1 db  inb vss rhigh w=0.5u l=4.6u
xrb2 inb vss vss rhigh w=0.5u l=11.4u

* COMPARATOR
* large pair and mirror keep the random offset near 1 % of vdd
xna cmp_n ina tail vss sg13_lv_nmos w=2.0u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb mir   inb tail vss sg13_lv_nmos w=2.0u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa cmp_n mir vdd vdd sg13_lv_pmos w=6.0u l=0.25u as=2.04p ad=2.04p ps=12.7u pd=12.7u
xpb mir   mir vdd vdd sg13_lv_pmos w=6.0u l=0.25u as=2.04p ad=2.04p ps=12.7u pd=12.7u
* the tail runs only from header enable to wake_ok [gmid slow_hot nmos L=0.5 vgs=1.08: 111 uA/um]
xnt tail arm vss vss sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpu cmp_n arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SET
* high trip point, so set fires as cmp_n leaves the rail and not at the mirror's own level
xsn set cmp_n vss vss sg13_lv_nmos w=0.15u l=0.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp set cmp_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* CLEAR
xcn clear hdr_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp clear hdr_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LATCH
* q = nor(clear, qb), qb = nor(set, q), arm = nor(clear, q)
* a dip of vddv while the header stays on cannot clear wake_ok, because the comparator is off
xq1p q1 clear vdd vdd sg13_lv_pmos w=0.6u l=0.25u as=0.204p ad=0.114p ps=1.88u pd=0.38u
xq2p q  qb    q1  vdd sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u
xq1n q  clear vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xq2n q  qb    vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb1p b1 set   vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=0.38u
xb2p qb q     b1  vdd sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=0.38u pd=3.08u
xb1n qb set   vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb2n qb q     vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa1p a1 clear vdd vdd sg13_lv_pmos w=0.6u l=0.25u as=0.204p ad=0.114p ps=1.88u pd=0.38u
xa2p arm q    a1  vdd sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u
xa1n arm clear vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa2n arm q     vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xain arm_n arm vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xaip arm_n arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* OUTPUT
* taken from qb, one stage after set; clear forces set low within 0.1 ns through xpu
* every PMOS that is off in power-down is at L=0.25, where it leaks a fifth of L=0.13
xon wake_ok qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop wake_ok qb vdd vdd sg13_lv_pmos w=0.6u l=0.25u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends lm_wakedet
