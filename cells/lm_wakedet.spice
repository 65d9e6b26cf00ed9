* Wake detector: gated rail against vdd through matched dividers, latched until the header switches off
.subckt lm_wakedet vddv hdr_on wake_ok vdd vss

* DIVIDERS
* 0.75 of vddv against 0.6975 of vdd sets the rising threshold at 0.93 vdd by a resistor ratio,
* about 10 sigma of the spread below the 0.999 vdd that the rail settles at with the dividers on
* both legs are 64 um of rhigh, so their heads match; 2 um wide, because rhigh's sheet mismatch
* (5 % for 1 um2) falls with the leg's area: the ratio then spreads 0.25 % against 1.4 % at 0.5 um
* switched off once armed or cleared
* switches off in power-down at L=0.25 [leakage fast_hot pmos 1.0/0.25: 1.47 nA], 8.2 nA at L=0.13
xda da  arm_n vddv vdd sg13_lv_pmos w=2.0u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdb db  arm_n vdd  vdd sg13_lv_pmos w=2.0u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra1 da  ina vss rhigh w=2u l=16u
xra2 ina vss vss rhigh w=2u l=48u
xrb1 db  inb vss rhigh w=2u l=19.36u
xrb2 inb vss vss rhigh w=2u l=44.64u

* COMPARATOR
* pair of 2 um2 each and a long mirror: with the dividers, the threshold spreads 0.53 to 0.58 %
* of vdd (wakemc bench, 300 mismatch samples at each of four corners)
* the tail runs only from header enable to wake_ok, 100 uA (slow_hot) to 270 uA (fast_hot)
xna cmp_n ina tail vss sg13_lv_nmos w=4.0u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb mir   inb tail vss sg13_lv_nmos w=4.0u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpa cmp_n mir msrc vdd sg13_lv_pmos w=16.0u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpb mir   mir msrc vdd sg13_lv_pmos w=16.0u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xnt tail arm vss vss sg13_lv_nmos w=2.0u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* disarmed, the mirror's source is open and its gate low: no current flows, and at arming
* the mirror starts fully on, so cmp_n starts high (below threshold) whatever the rail
* the switch drops 50 to 70 mV; it leaks 24 nA at fast_hot in power-down [leakage fast_hot pmos 1.0/0.25: 1.47 nA] per um
xms msrc arm_n vdd vdd sg13_lv_pmos w=16.0u l=0.25u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmd mir arm_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SECOND STAGE
* common source on the mirror's supply against a weak long sink: set rises from 0.1 to 0.8 vdd
* while vddv rises 1.0 to 1.8 % of vdd and reaches 0.87 to 0.90 vdd, well past the latch's
* trip, where cmp_n alone stopped short of the set inverter near balance
* set crosses half rail at 0.928 to 0.934 vdd over the corners (dc sweep of vddv, no mismatch)
xp6 set cmp_n msrc vdd sg13_lv_pmos w=4.0u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn7 set arm   vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* set is held low while disarmed and for 0.6 to 0.75 ns after arming (slow fall of hold), while the
* mirror and dividers settle; hold rises at once when the header switches off
xhn hold arm vss vss sg13_lv_nmos w=0.15u l=1.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhp hold arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhc vss hold vss vss sg13_lv_nmos w=1.0u l=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsd set hold vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
* arm and arm_n drive the tail, the mirror switch and the divider switches: strong, so the
* comparator is up within 0.3 ns of header enable
xa1p a1 clear vdd vdd sg13_lv_pmos w=2.0u l=0.25u as=0.68p ad=0.38p ps=4.68u pd=0.38u
xa2p arm q    a1  vdd sg13_lv_pmos w=2.0u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u
xa1n arm clear vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa2n arm q     vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xain arm_n arm vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaip arm_n arm vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT
* taken from qb, one stage after set; clear forces set low within 0.1 ns through hold
* every PMOS that is off in power-down is at L=0.25, where it leaks a fifth of L=0.13
xon wake_ok qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop wake_ok qb vdd vdd sg13_lv_pmos w=0.6u l=0.25u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends lm_wakedet
