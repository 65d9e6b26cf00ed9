* latchmatch, 16 x 16 ternary CAM macro
.include lm_array.spice
.include ../build/ctrl/lm_ctrl.spice

.subckt latchmatch vdd vss vref clk rst_n sleep search
+ key_0 key_1 key_2 key_3 key_4 key_5 key_6 key_7 key_8 key_9 key_10 key_11 key_12 key_13 key_14 key_15
+ we waddr_0 waddr_1 waddr_2 waddr_3
+ wdata_0 wdata_1 wdata_2 wdata_3 wdata_4 wdata_5 wdata_6 wdata_7 wdata_8 wdata_9 wdata_10 wdata_11 wdata_12 wdata_13 wdata_14 wdata_15
+ wcare_0 wcare_1 wcare_2 wcare_3 wcare_4 wcare_5 wcare_6 wcare_7 wcare_8 wcare_9 wcare_10 wcare_11 wcare_12 wcare_13 wcare_14 wcare_15
+ ready valid
+ match_0 match_1 match_2 match_3 match_4 match_5 match_6 match_7 match_8 match_9 match_10 match_11 match_12 match_13 match_14 match_15

* CONTROLLER
xctrl clk rst_n sleep search
+ we waddr_0 waddr_1 waddr_2 waddr_3 wake_ok
+ done_0 done_1 done_2 done_3 done_4 done_5 done_6 done_7 done_8 done_9 done_10 done_11 done_12 done_13 done_14 done_15 done_16
+ ready valid hdr_on park go_set
+ wen wl_en_n_0 wl_en_n_1 wl_en_n_2 wl_en_n_3 wl_en_n_4 wl_en_n_5 wl_en_n_6 wl_en_n_7 wl_en_n_8 wl_en_n_9 wl_en_n_10 wl_en_n_11 wl_en_n_12 wl_en_n_13 wl_en_n_14 wl_en_n_15
+ vdd vss lm_ctrl

* ARRAY
* supplies lead the call, see tools/gen_array.py
xarr vdd vss ml_0 ml_1 ml_2 ml_3 ml_4 ml_5 ml_6 ml_7 ml_8 ml_9 ml_10 ml_11 ml_12 ml_13 ml_14 ml_15 rml
+ sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15 rsl rslb
+ wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15
+ blx_0 blx_1 blx_2 blx_3 blx_4 blx_5 blx_6 blx_7 blx_8 blx_9 blx_10 blx_11 blx_12 blx_13 blx_14 blx_15
+ blxb_0 blxb_1 blxb_2 blxb_3 blxb_4 blxb_5 blxb_6 blxb_7 blxb_8 blxb_9 blxb_10 blxb_11 blxb_12 blxb_13 blxb_14 blxb_15
+ bly_0 bly_1 bly_2 bly_3 bly_4 bly_5 bly_6 bly_7 bly_8 bly_9 bly_10 bly_11 bly_12 bly_13 bly_14 bly_15
+ blyb_0 blyb_1 blyb_2 blyb_3 blyb_4 blyb_5 blyb_6 blyb_7 blyb_8 blyb_9 blyb_10 blyb_11 blyb_12 blyb_13 blyb_14 blyb_15
+ lm_array

* GO DRIVER
* on the gated rail, so it leaks nothing in power-down; go_set is low while the rail ramps
xgo go go_set vddv vss sg13g2_buf_16

* SEARCH-LINE DRIVERS
xsd_0  key_0  go park sl_0  slb_0  vddv vss lm_sldrv
xsd_1  key_1  go park sl_1  slb_1  vddv vss lm_sldrv
xsd_2  key_2  go park sl_2  slb_2  vddv vss lm_sldrv
xsd_3  key_3  go park sl_3  slb_3  vddv vss lm_sldrv
xsd_4  key_4  go park sl_4  slb_4  vddv vss lm_sldrv
xsd_5  key_5  go park sl_5  slb_5  vddv vss lm_sldrv
xsd_6  key_6  go park sl_6  slb_6  vddv vss lm_sldrv
xsd_7  key_7  go park sl_7  slb_7  vddv vss lm_sldrv
xsd_8  key_8  go park sl_8  slb_8  vddv vss lm_sldrv
xsd_9  key_9  go park sl_9  slb_9  vddv vss lm_sldrv
xsd_10 key_10 go park sl_10 slb_10 vddv vss lm_sldrv
xsd_11 key_11 go park sl_11 slb_11 vddv vss lm_sldrv
xsd_12 key_12 go park sl_12 slb_12 vddv vss lm_sldrv
xsd_13 key_13 go park sl_13 slb_13 vddv vss lm_sldrv
xsd_14 key_14 go park sl_14 slb_14 vddv vss lm_sldrv
xsd_15 key_15 go park sl_15 slb_15 vddv vss lm_sldrv
* replica column: key held at 1, so rsl rises on every search and rslb never does
xsd_16 vdd     go park rsl   rslb   vddv vss lm_sldrv

* MATCHLINE SENSE
* each flag drives its match pin directly; park holds the flags low while the rail is off
xms_0  ml_0  vrl_0 go sclk park match_0  done_0  vddv vss lm_mlsense
xms_1  ml_1  vrl_1 go sclk park match_1  done_1  vddv vss lm_mlsense
xms_2  ml_2  vrl_2 go sclk park match_2  done_2  vddv vss lm_mlsense
xms_3  ml_3  vrl_3 go sclk park match_3  done_3  vddv vss lm_mlsense
xms_4  ml_4  vrl_4 go sclk park match_4  done_4  vddv vss lm_mlsense
xms_5  ml_5  vrl_5 go sclk park match_5  done_5  vddv vss lm_mlsense
xms_6  ml_6  vrl_6 go sclk park match_6  done_6  vddv vss lm_mlsense
xms_7  ml_7  vrl_7 go sclk park match_7  done_7  vddv vss lm_mlsense
xms_8  ml_8  vrl_8 go sclk park match_8  done_8  vddv vss lm_mlsense
xms_9  ml_9  vrl_9 go sclk park match_9  done_9  vddv vss lm_mlsense
xms_10 ml_10 vrl_10 go sclk park match_10 done_10 vddv vss lm_mlsense
xms_11 ml_11 vrl_11 go sclk park match_11 done_11 vddv vss lm_mlsense
xms_12 ml_12 vrl_12 go sclk park match_12 done_12 vddv vss lm_mlsense
xms_13 ml_13 vrl_13 go sclk park match_13 done_13 vddv vss lm_mlsense
xms_14 ml_14 vrl_14 go sclk park match_14 done_14 vddv vss lm_mlsense
xms_15 ml_15 vrl_15 go sclk park match_15 done_15 vddv vss lm_mlsense
* replica latch: always decides miss, and its done bit joins the completion
xms_16 rml   vrl_16 go sclk park rflag   done_16 vddv vss lm_mlsense

* LOCAL REFERENCES
xrf_0  vref vrl_0  vss lm_vrefrc
xrf_1  vref vrl_1  vss lm_vrefrc
xrf_2  vref vrl_2  vss lm_vrefrc
xrf_3  vref vrl_3  vss lm_vrefrc
xrf_4  vref vrl_4  vss lm_vrefrc
xrf_5  vref vrl_5  vss lm_vrefrc
xrf_6  vref vrl_6  vss lm_vrefrc
xrf_7  vref vrl_7  vss lm_vrefrc
xrf_8  vref vrl_8  vss lm_vrefrc
xrf_9  vref vrl_9  vss lm_vrefrc
xrf_10 vref vrl_10 vss lm_vrefrc
xrf_11 vref vrl_11 vss lm_vrefrc
xrf_12 vref vrl_12 vss lm_vrefrc
xrf_13 vref vrl_13 vss lm_vrefrc
xrf_14 vref vrl_14 vss lm_vrefrc
xrf_15 vref vrl_15 vss lm_vrefrc
xrf_16 vref vrl_16 vss lm_vrefrc

* SENSE CLOCK
xsc rml park sclk vddv vss lm_senseclk

* WRITE PATH
xwl_0  wl_en_n_0  wl_0  vddv vss lm_wldrv
xwl_1  wl_en_n_1  wl_1  vddv vss lm_wldrv
xwl_2  wl_en_n_2  wl_2  vddv vss lm_wldrv
xwl_3  wl_en_n_3  wl_3  vddv vss lm_wldrv
xwl_4  wl_en_n_4  wl_4  vddv vss lm_wldrv
xwl_5  wl_en_n_5  wl_5  vddv vss lm_wldrv
xwl_6  wl_en_n_6  wl_6  vddv vss lm_wldrv
xwl_7  wl_en_n_7  wl_7  vddv vss lm_wldrv
xwl_8  wl_en_n_8  wl_8  vddv vss lm_wldrv
xwl_9  wl_en_n_9  wl_9  vddv vss lm_wldrv
xwl_10 wl_en_n_10 wl_10 vddv vss lm_wldrv
xwl_11 wl_en_n_11 wl_11 vddv vss lm_wldrv
xwl_12 wl_en_n_12 wl_12 vddv vss lm_wldrv
xwl_13 wl_en_n_13 wl_13 vddv vss lm_wldrv
xwl_14 wl_en_n_14 wl_14 vddv vss lm_wldrv
xwl_15 wl_en_n_15 wl_15 vddv vss lm_wldrv
xwd_0  wen wdata_0  wcare_0  blx_0  blxb_0  bly_0  blyb_0  vddv vss lm_wdrv
xwd_1  wen wdata_1  wcare_1  blx_1  blxb_1  bly_1  blyb_1  vddv vss lm_wdrv
xwd_2  wen wdata_2  wcare_2  blx_2  blxb_2  bly_2  blyb_2  vddv vss lm_wdrv
xwd_3  wen wdata_3  wcare_3  blx_3  blxb_3  bly_3  blyb_3  vddv vss lm_wdrv
xwd_4  wen wdata_4  wcare_4  blx_4  blxb_4  bly_4  blyb_4  vddv vss lm_wdrv
xwd_5  wen wdata_5  wcare_5  blx_5  blxb_5  bly_5  blyb_5  vddv vss lm_wdrv
xwd_6  wen wdata_6  wcare_6  blx_6  blxb_6  bly_6  blyb_6  vddv vss lm_wdrv
xwd_7  wen wdata_7  wcare_7  blx_7  blxb_7  bly_7  blyb_7  vddv vss lm_wdrv
xwd_8  wen wdata_8  wcare_8  blx_8  blxb_8  bly_8  blyb_8  vddv vss lm_wdrv
xwd_9  wen wdata_9  wcare_9  blx_9  blxb_9  bly_9  blyb_9  vddv vss lm_wdrv
xwd_10 wen wdata_10 wcare_10 blx_10 blxb_10 bly_10 blyb_10 vddv vss lm_wdrv
xwd_11 wen wdata_11 wcare_11 blx_11 blxb_11 bly_11 blyb_11 vddv vss lm_wdrv
xwd_12 wen wdata_12 wcare_12 blx_12 blxb_12 bly_12 blyb_12 vddv vss lm_wdrv
xwd_13 wen wdata_13 wcare_13 blx_13 blxb_13 bly_13 blyb_13 vddv vss lm_wdrv
xwd_14 wen wdata_14 wcare_14 blx_14 blxb_14 bly_14 blyb_14 vddv vss lm_wdrv
xwd_15 wen wdata_15 wcare_15 blx_15 blxb_15 bly_15 blyb_15 vddv vss lm_wdrv

* POWER GATING
xhd hdr_on vdd vddv vss lm_header
xwk vddv hdr_on wake_ok vdd vss lm_wakedet

* REFERENCE
xvr vref vss lm_vrefcap

* WIRE LOADS
* 0.2 fF/um on routes between blocks, lengths from the floorplan of array and periphery
cw_go   go     vss 28f
* go_set runs from the go latch to the go driver, valid from its loop to the pin
cw_gset go_set vss 10f
cw_val  valid  vss 10f
cw_park park   vss 28f
cw_sclk sclk   vss 10f
cw_vref vref   vss 10f
cw_wen  wen    vss 17f
cw_hdr  hdr_on vss 5f
cw_wake wake_ok vss 5f
cw_k0  key_0   vss 10f
cw_k1  key_1   vss 10f
cw_k2  key_2   vss 10f
cw_k3  key_3   vss 10f
cw_k4  key_4   vss 10f
cw_k5  key_5   vss 10f
cw_k6  key_6   vss 10f
cw_k7  key_7   vss 10f
cw_k8  key_8   vss 10f
cw_k9  key_9   vss 10f
cw_k10 key_10  vss 10f
cw_k11 key_11  vss 10f
cw_k12 key_12  vss 10f
cw_k13 key_13  vss 10f
cw_k14 key_14  vss 10f
cw_k15 key_15  vss 10f
cw_f0  match_0  vss 10f
cw_f1  match_1  vss 10f
cw_f2  match_2  vss 10f
cw_f3  match_3  vss 10f
cw_f4  match_4  vss 10f
cw_f5  match_5  vss 10f
cw_f6  match_6  vss 10f
cw_f7  match_7  vss 10f
cw_f8  match_8  vss 10f
cw_f9  match_9  vss 10f
cw_f10 match_10 vss 10f
cw_f11 match_11 vss 10f
cw_f12 match_12 vss 10f
cw_f13 match_13 vss 10f
cw_f14 match_14 vss 10f
cw_f15 match_15 vss 10f
cw_d0  done_0  vss 10f
cw_d1  done_1  vss 10f
cw_d2  done_2  vss 10f
cw_d3  done_3  vss 10f
cw_d4  done_4  vss 10f
cw_d5  done_5  vss 10f
cw_d6  done_6  vss 10f
cw_d7  done_7  vss 10f
cw_d8  done_8  vss 10f
cw_d9  done_9  vss 10f
cw_d10 done_10 vss 10f
cw_d11 done_11 vss 10f
cw_d12 done_12 vss 10f
cw_d13 done_13 vss 10f
cw_d14 done_14 vss 10f
cw_d15 done_15 vss 10f
cw_d16 done_16 vss 10f
cw_w0  wl_en_n_0  vss 6f
cw_w1  wl_en_n_1  vss 6f
cw_w2  wl_en_n_2  vss 6f
cw_w3  wl_en_n_3  vss 6f
cw_w4  wl_en_n_4  vss 6f
cw_w5  wl_en_n_5  vss 6f
cw_w6  wl_en_n_6  vss 6f
cw_w7  wl_en_n_7  vss 6f
cw_w8  wl_en_n_8  vss 6f
cw_w9  wl_en_n_9  vss 6f
cw_w10 wl_en_n_10 vss 6f
cw_w11 wl_en_n_11 vss 6f
cw_w12 wl_en_n_12 vss 6f
cw_w13 wl_en_n_13 vss 6f
cw_w14 wl_en_n_14 vss 6f
cw_w15 wl_en_n_15 vss 6f
.ends latchmatch
