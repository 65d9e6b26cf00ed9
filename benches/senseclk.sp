Replica matchline, detector and sense clock, one search
.param vdd=1.2
.param vref_frac=0.78
.csparam supply={vdd}

* SUPPLIES
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 1
xhd vdd vdd vddv 0 lm_header
vrs vref_pin 0 {vref_frac*vdd}
rrs vref_pin vref 10k
xvr vref 0 lm_vrefcap

* GO DRIVER
* go reaches the periphery through the controller's strongest kit buffer
vgo go_pin 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
rgo go_pin go_in 50
xgb go go_in vdd 0 sg13g2_buf_16
cgo go 0 28f

* REPLICA COLUMN
xsd rsl_key go 0 rsl rslb vddv 0 lm_sldrv
vkey rsl_key 0 {vdd}
xrs_0  mlx rsl rslb 0 0 0 lm_rcell
xrs_1  mlx rsl rslb 0 0 0 lm_rcell
xrs_2  mlx rsl rslb 0 0 0 lm_rcell
xrs_3  mlx rsl rslb 0 0 0 lm_rcell
xrs_4  mlx rsl rslb 0 0 0 lm_rcell
xrs_5  mlx rsl rslb 0 0 0 lm_rcell
xrs_6  mlx rsl rslb 0 0 0 lm_rcell
xrs_7  mlx rsl rslb 0 0 0 lm_rcell
xrs_8  mlx rsl rslb 0 0 0 lm_rcell
xrs_9  mlx rsl rslb 0 0 0 lm_rcell
xrs_10 mlx rsl rslb 0 0 0 lm_rcell
xrs_11 mlx rsl rslb 0 0 0 lm_rcell
xrs_12 mlx rsl rslb 0 0 0 lm_rcell
xrs_13 mlx rsl rslb 0 0 0 lm_rcell
xrs_14 mlx rsl rslb 0 0 0 lm_rcell
xrs_15 mlx rsl rslb 0 0 0 lm_rcell

* REPLICA ROW
xrr_0  rml 0 0 0 0 0 lm_rcell
xrr_1  rml 0 0 0 0 0 lm_rcell
xrr_2  rml 0 0 0 0 0 lm_rcell
xrr_3  rml 0 0 0 0 0 lm_rcell
xrr_4  rml 0 0 0 0 0 lm_rcell
xrr_5  rml 0 0 0 0 0 lm_rcell
xrr_6  rml 0 0 0 0 0 lm_rcell
xrr_7  rml 0 0 0 0 0 lm_rcell
xrr_8  rml 0 0 0 0 0 lm_rcell
xrr_9  rml 0 0 0 0 0 lm_rcell
xrr_10 rml 0 0 0 0 0 lm_rcell
xrr_11 rml 0 0 0 0 0 lm_rcell
xrr_12 rml 0 0 0 0 0 lm_rcell
xrr_13 rml 0 0 0 0 0 lm_rcell
xrr_14 rml 0 0 0 0 0 lm_rcell
xrr_15 rml 0 0 0 0 0 lm_rcell
xrr_16 rml rsl rslb 0 vdd 0 lm_rcell

* LATCHES
* the replica's own latch, and the 16 row latches that load sclk, on a held matchline
xms_16 rml vrl_16 go sclk 0 rflag rdone vddv 0 lm_mlsense
xms_0  mlx vrl_0 go sclk 0 f0  d0  vddv 0 lm_mlsense
xms_1  mlx vrl_1 go sclk 0 f1  d1  vddv 0 lm_mlsense
xms_2  mlx vrl_2 go sclk 0 f2  d2  vddv 0 lm_mlsense
xms_3  mlx vrl_3 go sclk 0 f3  d3  vddv 0 lm_mlsense
xms_4  mlx vrl_4 go sclk 0 f4  d4  vddv 0 lm_mlsense
xms_5  mlx vrl_5 go sclk 0 f5  d5  vddv 0 lm_mlsense
xms_6  mlx vrl_6 go sclk 0 f6  d6  vddv 0 lm_mlsense
xms_7  mlx vrl_7 go sclk 0 f7  d7  vddv 0 lm_mlsense
xms_8  mlx vrl_8 go sclk 0 f8  d8  vddv 0 lm_mlsense
xms_9  mlx vrl_9 go sclk 0 f9  d9  vddv 0 lm_mlsense
xms_10 mlx vrl_10 go sclk 0 f10 d10 vddv 0 lm_mlsense
xms_11 mlx vrl_11 go sclk 0 f11 d11 vddv 0 lm_mlsense
xms_12 mlx vrl_12 go sclk 0 f12 d12 vddv 0 lm_mlsense
xms_13 mlx vrl_13 go sclk 0 f13 d13 vddv 0 lm_mlsense
xms_14 mlx vrl_14 go sclk 0 f14 d14 vddv 0 lm_mlsense
xms_15 mlx vrl_15 go sclk 0 f15 d15 vddv 0 lm_mlsense
xrf_16 vref vrl_16 0 lm_vrefrc
xrf_0  vref vrl_0  0 lm_vrefrc
xrf_1  vref vrl_1  0 lm_vrefrc
xrf_2  vref vrl_2  0 lm_vrefrc
xrf_3  vref vrl_3  0 lm_vrefrc
xrf_4  vref vrl_4  0 lm_vrefrc
xrf_5  vref vrl_5  0 lm_vrefrc
xrf_6  vref vrl_6  0 lm_vrefrc
xrf_7  vref vrl_7  0 lm_vrefrc
xrf_8  vref vrl_8  0 lm_vrefrc
xrf_9  vref vrl_9  0 lm_vrefrc
xrf_10 vref vrl_10 0 lm_vrefrc
xrf_11 vref vrl_11 0 lm_vrefrc
xrf_12 vref vrl_12 0 lm_vrefrc
xrf_13 vref vrl_13 0 lm_vrefrc
xrf_14 vref vrl_14 0 lm_vrefrc
xrf_15 vref vrl_15 0 lm_vrefrc
xsc rml 0 sclk vddv 0 lm_senseclk
cw_sclk sclk 0 10f

* STATIC TRIP
* a second detector on a swept input, loaded as the first
vsw rsw 0 0
xsw rsw 0 sclk_sw vddv 0 lm_senseclk
csw sclk_sw 0 130f

.control
set num_threads=1
option klu
tran 2p 8n

* MEASUREMENTS
* each one starts from a value that no measurement returns, because a failed meas keeps the old value
let half = supply / 2
foreach name t_rsl t_det t_sclk vddv_at_det trip_v t_done
  let $name = -1e30
end
meas tran t_rsl when v(rsl)=half rise=1
meas tran t_det when v(xsc.det)=half rise=1 td=$&t_rsl
meas tran t_sclk when v(sclk)=half rise=1 td=$&t_det
meas tran vddv_at_det find v(vddv) at=$&t_det
meas tran trip_v find v(rml) at=$&t_det
meas tran t_done when v(rdone)=half rise=1 td=$&t_sclk
foreach name t_rsl t_det t_sclk vddv_at_det trip_v t_done
  let value = $name
  if value lt -1e29
    echo measurement $name failed
    quit 1
  end
end

* FIGURES
let trip_frac = trip_v / vddv_at_det
let t_fall_ns = (t_det - t_rsl) * 1e9
let t_buffer_ns = (t_sclk - t_det) * 1e9
let t_decide_ns = (t_done - t_sclk) * 1e9
print trip_v trip_frac t_fall_ns t_buffer_ns t_decide_ns

* STATIC TRIP
dc vsw 0 $&supply 1m
let half = supply / 2
let trip_static_v = -1e30
let vddv_static = -1e30
meas dc trip_static_v when v(xsw.det)=half fall=1
meas dc vddv_static find v(vddv) when v(xsw.det)=half fall=1
foreach name trip_static_v vddv_static
  let value = $name
  if value lt -1e29
    echo measurement $name failed
    quit 1
  end
end
let trip_static_frac = trip_static_v / vddv_static
print trip_static_frac
.endc
.end
