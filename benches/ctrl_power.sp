Controller power sequencing: search during entry, runt clock at the unblock, short sleep pulses
.include ../build/ctrl/lm_ctrl.spice
.param vdd=1.2

* PIN TIMES
* in ns. sleep is high from t_sleep to t_wake. A 4 ns search follows reset at 27 ns and a
* second one starts at t_entry. The last one starts at t_held and stays high to the end, so
* it is pending through the whole wake.
.param t_sleep=21
.param t_wake=111
.param t_entry=44.8
.param t_held={t_wake+0.2}
.csparam t_stop={(t_wake+42)*1e-9}

* SUPPLIES
* 10 pF stands for the decoupling that the chip's grid puts on vdd. Behind 1 ohm with only
* the controller's junctions on it, ngspice stopped some runs with 'timestep too small' at vdd.
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 1
cdd vdd 0 10p
vload vdd_load 0 {vdd}

* PINS
vck clk_pin 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
rck clk_pin clk 50
vrs rst_pin 0 pwl(0 0 2.95n 0 3.05n {vdd})
rrs rst_pin rst_n 50
vsl sleep_pin 0 pwl(0 0 {(t_sleep-0.05)*1e-9} 0 {(t_sleep+0.05)*1e-9} {vdd}
+ {(t_wake-0.05)*1e-9} {vdd} {(t_wake+0.05)*1e-9} 0)
rsl sleep_pin sleep 50
vse search_pin 0 pwl(0 0 26.95n 0 27.05n {vdd} 30.95n {vdd} 31.05n 0
+ {(t_entry-0.05)*1e-9} 0 {(t_entry+0.05)*1e-9} {vdd} {(t_entry+3.95)*1e-9} {vdd} {(t_entry+4.05)*1e-9} 0
+ {(t_held-0.05)*1e-9} 0 {(t_held+0.05)*1e-9} {vdd})
rse search_pin search 50
vlo low_pin 0 0
rwe low_pin we 50
rwa0 low_pin waddr_0 50
rwa1 low_pin waddr_1 50
rwa2 low_pin waddr_2 50
rwa3 low_pin waddr_3 50

* CONTROLLER
xdut clk rst_n sleep search we waddr_0 waddr_1 waddr_2 waddr_3 wake_ok
+ done_0 done_1 done_2 done_3 done_4 done_5 done_6 done_7 done_8 done_9 done_10 done_11 done_12 done_13 done_14 done_15 done_16
+ ready valid hdr_on park go_set wen
+ wl_en_n_0 wl_en_n_1 wl_en_n_2 wl_en_n_3 wl_en_n_4 wl_en_n_5 wl_en_n_6 wl_en_n_7
+ wl_en_n_8 wl_en_n_9 wl_en_n_10 wl_en_n_11 wl_en_n_12 wl_en_n_13 wl_en_n_14 wl_en_n_15
+ vdd 0 lm_ctrl

* GO DRIVER
xgo go go_set vddv 0 sg13g2_buf_16

* POWER GATING
xhd hdr_on vdd vddv 0 lm_header
xwk vddv hdr_on wake_ok vdd 0 lm_wakedet

* GATED DOMAIN LOAD
* 3 pF beside the header's own decoupling stands for the matchlines, search-line drivers,
* sense latches and sense clock. A wake then draws 5.6 pC and ramps vddv in 0.7 ns at typ,
* close to the whole macro's 6.6 pC and 0.6 ns.
cvv vddv 0 3p

* SENSE PATH STAND-IN
* go reaches the decision through four delay cells on vddv, about the search-line,
* replica and sense-clock delay of the array at typ. One latch that park clears holds
* the decision of the matching rows, and every match and done node has the park clamp
* of lm_mlsense.
xs1 sense_1 go vddv 0 sg13g2_dlygate4sd3_1
xs2 sense_2 sense_1 vddv 0 sg13g2_dlygate4sd3_1
xs3 sense_3 sense_2 vddv 0 sg13g2_dlygate4sd3_1
xs4 strobe sense_3 vddv 0 sg13g2_dlygate4sd3_1
xpn park_n park vddv 0 sg13g2_inv_1
xhl matched vddv strobe park_n vddv 0 sg13g2_dlhrq_1

* MATCH AND DONE DRIVERS
* even rows match, odd rows miss, and row 16 is the replica
xf0  match_0  matched vddv 0 sg13g2_buf_1
xf1  match_1  0       vddv 0 sg13g2_buf_1
xf2  match_2  matched vddv 0 sg13g2_buf_1
xf3  match_3  0       vddv 0 sg13g2_buf_1
xf4  match_4  matched vddv 0 sg13g2_buf_1
xf5  match_5  0       vddv 0 sg13g2_buf_1
xf6  match_6  matched vddv 0 sg13g2_buf_1
xf7  match_7  0       vddv 0 sg13g2_buf_1
xf8  match_8  matched vddv 0 sg13g2_buf_1
xf9  match_9  0       vddv 0 sg13g2_buf_1
xf10 match_10 matched vddv 0 sg13g2_buf_1
xf11 match_11 0       vddv 0 sg13g2_buf_1
xf12 match_12 matched vddv 0 sg13g2_buf_1
xf13 match_13 0       vddv 0 sg13g2_buf_1
xf14 match_14 matched vddv 0 sg13g2_buf_1
xf15 match_15 0       vddv 0 sg13g2_buf_1
xd0  done_0  strobe vddv 0 sg13g2_buf_1
xd1  done_1  strobe vddv 0 sg13g2_buf_1
xd2  done_2  strobe vddv 0 sg13g2_buf_1
xd3  done_3  strobe vddv 0 sg13g2_buf_1
xd4  done_4  strobe vddv 0 sg13g2_buf_1
xd5  done_5  strobe vddv 0 sg13g2_buf_1
xd6  done_6  strobe vddv 0 sg13g2_buf_1
xd7  done_7  strobe vddv 0 sg13g2_buf_1
xd8  done_8  strobe vddv 0 sg13g2_buf_1
xd9  done_9  strobe vddv 0 sg13g2_buf_1
xd10 done_10 strobe vddv 0 sg13g2_buf_1
xd11 done_11 strobe vddv 0 sg13g2_buf_1
xd12 done_12 strobe vddv 0 sg13g2_buf_1
xd13 done_13 strobe vddv 0 sg13g2_buf_1
xd14 done_14 strobe vddv 0 sg13g2_buf_1
xd15 done_15 strobe vddv 0 sg13g2_buf_1
xd16 done_16 strobe vddv 0 sg13g2_buf_1

* PARK CLAMPS
xkf0  match_0  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf1  match_1  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf2  match_2  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf3  match_3  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf4  match_4  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf5  match_5  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf6  match_6  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf7  match_7  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf8  match_8  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf9  match_9  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf10 match_10 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf11 match_11 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf12 match_12 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf13 match_13 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf14 match_14 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkf15 match_15 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd0  done_0  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd1  done_1  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd2  done_2  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd3  done_3  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd4  done_4  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd5  done_5  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd6  done_6  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd7  done_7  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd8  done_8  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd9  done_9  park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd10 done_10 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd11 done_11 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd12 done_12 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd13 done_13 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd14 done_14 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd15 done_15 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd16 done_16 park 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE AND GATE LOADS
* beyond the stand-in, go drives about 85 um and park about 15 um of gate in the
* search-line drivers, precharge devices and sense latches
cw_go   go      0 28f
cg_go   go      0 170f
cw_park park    0 28f
cg_park park    0 30f
cw_hdr  hdr_on  0 5f
cw_wake wake_ok 0 5f
cw_wen  wen     0 17f
cw_d0  done_0  0 10f
cw_d1  done_1  0 10f
cw_d2  done_2  0 10f
cw_d3  done_3  0 10f
cw_d4  done_4  0 10f
cw_d5  done_5  0 10f
cw_d6  done_6  0 10f
cw_d7  done_7  0 10f
cw_d8  done_8  0 10f
cw_d9  done_9  0 10f
cw_d10 done_10 0 10f
cw_d11 done_11 0 10f
cw_d12 done_12 0 10f
cw_d13 done_13 0 10f
cw_d14 done_14 0 10f
cw_d15 done_15 0 10f
cw_d16 done_16 0 10f
cw_m0  match_0  0 10f
cw_m1  match_1  0 10f
cw_m2  match_2  0 10f
cw_m3  match_3  0 10f
cw_m4  match_4  0 10f
cw_m5  match_5  0 10f
cw_m6  match_6  0 10f
cw_m7  match_7  0 10f
cw_m8  match_8  0 10f
cw_m9  match_9  0 10f
cw_m10 match_10 0 10f
cw_m11 match_11 0 10f
cw_m12 match_12 0 10f
cw_m13 match_13 0 10f
cw_m14 match_14 0 10f
cw_m15 match_15 0 10f
cw_w0  wl_en_n_0  0 6f
cw_w1  wl_en_n_1  0 6f
cw_w2  wl_en_n_2  0 6f
cw_w3  wl_en_n_3  0 6f
cw_w4  wl_en_n_4  0 6f
cw_w5  wl_en_n_5  0 6f
cw_w6  wl_en_n_6  0 6f
cw_w7  wl_en_n_7  0 6f
cw_w8  wl_en_n_8  0 6f
cw_w9  wl_en_n_9  0 6f
cw_w10 wl_en_n_10 0 6f
cw_w11 wl_en_n_11 0 6f
cw_w12 wl_en_n_12 0 6f
cw_w13 wl_en_n_13 0 6f
cw_w14 wl_en_n_14 0 6f
cw_w15 wl_en_n_15 0 6f

* PIN LOADS
* a flip-flop input, 1.4 fF in the kit's Liberty, and 5 fF on ready, valid and every match pin
cl_v  valid    0 6.4f
cl_r  ready    0 6.4f
cl_0  match_0  0 6.4f
cl_1  match_1  0 6.4f
cl_2  match_2  0 6.4f
cl_3  match_3  0 6.4f
cl_4  match_4  0 6.4f
cl_5  match_5  0 6.4f
cl_6  match_6  0 6.4f
cl_7  match_7  0 6.4f
cl_8  match_8  0 6.4f
cl_9  match_9  0 6.4f
cl_10 match_10 0 6.4f
cl_11 match_11 0 6.4f
cl_12 match_12 0 6.4f
cl_13 match_13 0 6.4f
cl_14 match_14 0 6.4f
cl_15 match_15 0 6.4f

* SAVED WAVES
.save v(clk) v(sleep) v(search) v(ready) v(valid) v(go) v(park) v(go_set) v(hdr_on) v(wake_ok) v(wen) v(vddv)
.save v(match_0) v(match_1) v(match_2) v(match_3) v(match_4) v(match_5) v(match_6) v(match_7)
.save v(match_8) v(match_9) v(match_10) v(match_11) v(match_12) v(match_13) v(match_14) v(match_15)
.save v(xdut.clk_gated) v(xdut.isolate) v(xdut.awake) v(xdut.hold) v(xdut.park_state) v(xdut.hdr_off)
.save v(xdut.asleep) v(xdut.sleep_sync) v(xdut.wake_sync) v(xdut.drain_count_0) v(xdut.drain_count_1)

.control
set num_threads=1
* KLU stopped two sweep points with 'timestep too small' as valid rose. The default
* solver runs them, about 20 % slower. At the default reltol one fast_hot point (15 ns
* pulse from 44.8 ns) still stopped at vdd as the strobe fell at 63.6 ns. It runs at 1e-4.
option method=gear reltol=1e-4
tran 100p $&t_stop
rusage trantime
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata waves.txt v(clk) v(sleep) v(search) v(ready) v(valid) v(go) v(park) v(go_set) v(hdr_on) v(wake_ok) v(wen) v(vddv)
+ v(match_0) v(match_1) v(match_2) v(match_3) v(match_4) v(match_5) v(match_6) v(match_7)
+ v(match_8) v(match_9) v(match_10) v(match_11) v(match_12) v(match_13) v(match_14) v(match_15)
+ v(xdut.clk_gated) v(xdut.isolate) v(xdut.awake) v(xdut.hold) v(xdut.park_state) v(xdut.hdr_off)
+ v(xdut.asleep) v(xdut.sleep_sync) v(xdut.wake_sync) v(xdut.drain_count_0) v(xdut.drain_count_1)
.endc
.end
