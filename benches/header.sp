Header switch and clamp on the gated domain's own load: one wake ramp and one clamp
.param vdd=1.2
.param vref_frac=0.78
.param c_ml=40f
.csparam supply={vdd}

* SUPPLIES
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 1
vrs vref_pin 0 {vref_frac*vdd}
rrs vref_pin vref 10k
xvr vref 0 lm_vrefcap

* HEADER ENABLE
* sleep falls at 2 ns and rises at 22 ns, through the controller's header gate
vsl sleep_pin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 22n 0 22.1n {vdd})
rsl sleep_pin sleep 50
xhg hdr_on sleep vdd vdd 0 sg13g2_nand2_1
cw_hdr hdr_on 0 5f

* HEADER AND DETECTOR
xhd hdr_on vdd vddv 0 lm_header
xwk vddv hdr_on wake_ok vdd 0 lm_wakedet
cw_wake wake_ok 0 5f

* CONTROLS FROM THE ALWAYS-ON SIDE
* park stays high and go_set low for the whole run, as while the controller waits for wake_ok
vpk park_pin 0 {vdd}
rpk park_pin park_in 50
xpk park park_in vdd 0 sg13g2_buf_4
cw_park park 0 28f
vgs go_set_pin 0 0
rgs go_set_pin go_set 50
vky key_pin 0 0
rky key_pin key 50
cw_key key 0 10f

* GATED DOMAIN
* The load on vddv is the gated domain itself, instanced as in the macro: the go buffer,
* 17 search-line drivers, 17 latches with their local references, the sense clock and the
* wordline drivers. The search lines stay parked and draw nothing from vddv, so they carry
* only their 28 fF wire and gate estimate.
xgo go go_set vddv 0 sg13g2_buf_16
cw_go go 0 28f
xsc rml park sclk vddv 0 lm_senseclk
cw_sclk sclk 0 10f
xsd_0  key go park sl_0  slb_0  vddv 0 lm_sldrv
xsd_1  key go park sl_1  slb_1  vddv 0 lm_sldrv
xsd_2  key go park sl_2  slb_2  vddv 0 lm_sldrv
xsd_3  key go park sl_3  slb_3  vddv 0 lm_sldrv
xsd_4  key go park sl_4  slb_4  vddv 0 lm_sldrv
xsd_5  key go park sl_5  slb_5  vddv 0 lm_sldrv
xsd_6  key go park sl_6  slb_6  vddv 0 lm_sldrv
xsd_7  key go park sl_7  slb_7  vddv 0 lm_sldrv
xsd_8  key go park sl_8  slb_8  vddv 0 lm_sldrv
xsd_9  key go park sl_9  slb_9  vddv 0 lm_sldrv
xsd_10 key go park sl_10 slb_10 vddv 0 lm_sldrv
xsd_11 key go park sl_11 slb_11 vddv 0 lm_sldrv
xsd_12 key go park sl_12 slb_12 vddv 0 lm_sldrv
xsd_13 key go park sl_13 slb_13 vddv 0 lm_sldrv
xsd_14 key go park sl_14 slb_14 vddv 0 lm_sldrv
xsd_15 key go park sl_15 slb_15 vddv 0 lm_sldrv
xsd_16 vdd go park rsl   rslb   vddv 0 lm_sldrv
csl_0  sl_0  0 28f
csl_1  sl_1  0 28f
csl_2  sl_2  0 28f
csl_3  sl_3  0 28f
csl_4  sl_4  0 28f
csl_5  sl_5  0 28f
csl_6  sl_6  0 28f
csl_7  sl_7  0 28f
csl_8  sl_8  0 28f
csl_9  sl_9  0 28f
csl_10 sl_10 0 28f
csl_11 sl_11 0 28f
csl_12 sl_12 0 28f
csl_13 sl_13 0 28f
csl_14 sl_14 0 28f
csl_15 sl_15 0 28f
csl_16 rsl   0 28f
cslb_0  slb_0  0 28f
cslb_1  slb_1  0 28f
cslb_2  slb_2  0 28f
cslb_3  slb_3  0 28f
cslb_4  slb_4  0 28f
cslb_5  slb_5  0 28f
cslb_6  slb_6  0 28f
cslb_7  slb_7  0 28f
cslb_8  slb_8  0 28f
cslb_9  slb_9  0 28f
cslb_10 slb_10 0 28f
cslb_11 slb_11 0 28f
cslb_12 slb_12 0 28f
cslb_13 slb_13 0 28f
cslb_14 slb_14 0 28f
cslb_15 slb_15 0 28f
cslb_16 rslb   0 28f
xms_0  ml_0  vrl_0  go sclk park f_0  d_0  vddv 0 lm_mlsense
xms_1  ml_1  vrl_1  go sclk park f_1  d_1  vddv 0 lm_mlsense
xms_2  ml_2  vrl_2  go sclk park f_2  d_2  vddv 0 lm_mlsense
xms_3  ml_3  vrl_3  go sclk park f_3  d_3  vddv 0 lm_mlsense
xms_4  ml_4  vrl_4  go sclk park f_4  d_4  vddv 0 lm_mlsense
xms_5  ml_5  vrl_5  go sclk park f_5  d_5  vddv 0 lm_mlsense
xms_6  ml_6  vrl_6  go sclk park f_6  d_6  vddv 0 lm_mlsense
xms_7  ml_7  vrl_7  go sclk park f_7  d_7  vddv 0 lm_mlsense
xms_8  ml_8  vrl_8  go sclk park f_8  d_8  vddv 0 lm_mlsense
xms_9  ml_9  vrl_9  go sclk park f_9  d_9  vddv 0 lm_mlsense
xms_10 ml_10 vrl_10 go sclk park f_10 d_10 vddv 0 lm_mlsense
xms_11 ml_11 vrl_11 go sclk park f_11 d_11 vddv 0 lm_mlsense
xms_12 ml_12 vrl_12 go sclk park f_12 d_12 vddv 0 lm_mlsense
xms_13 ml_13 vrl_13 go sclk park f_13 d_13 vddv 0 lm_mlsense
xms_14 ml_14 vrl_14 go sclk park f_14 d_14 vddv 0 lm_mlsense
xms_15 ml_15 vrl_15 go sclk park f_15 d_15 vddv 0 lm_mlsense
xms_16 rml   vrl_16 go sclk park rflag d_16 vddv 0 lm_mlsense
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
xrf_16 vref vrl_16 0 lm_vrefrc
cw_d0  d_0  0 10f
cw_d1  d_1  0 10f
cw_d2  d_2  0 10f
cw_d3  d_3  0 10f
cw_d4  d_4  0 10f
cw_d5  d_5  0 10f
cw_d6  d_6  0 10f
cw_d7  d_7  0 10f
cw_d8  d_8  0 10f
cw_d9  d_9  0 10f
cw_d10 d_10 0 10f
cw_d11 d_11 0 10f
cw_d12 d_12 0 10f
cw_d13 d_13 0 10f
cw_d14 d_14 0 10f
cw_d15 d_15 0 10f
cw_d16 d_16 0 10f
cw_f0  f_0  0 10f
cw_f1  f_1  0 10f
cw_f2  f_2  0 10f
cw_f3  f_3  0 10f
cw_f4  f_4  0 10f
cw_f5  f_5  0 10f
cw_f6  f_6  0 10f
cw_f7  f_7  0 10f
cw_f8  f_8  0 10f
cw_f9  f_9  0 10f
cw_f10 f_10 0 10f
cw_f11 f_11 0 10f
cw_f12 f_12 0 10f
cw_f13 f_13 0 10f
cw_f14 f_14 0 10f
cw_f15 f_15 0 10f

* MATCHLINE LOADS
* The array's side of each matchline is a capacitor. Before the run, one row of 17 lm_rcell
* on a matchline of its own (mlrow) is charged from 0 to vdd, and c_ml takes its charge over vdd.
vrow mlrow 0 pwl(0 0 0.2n 0 1.2n {vdd})
xrow_0  mlrow 0 0 0 0 0 lm_rcell
xrow_1  mlrow 0 0 0 0 0 lm_rcell
xrow_2  mlrow 0 0 0 0 0 lm_rcell
xrow_3  mlrow 0 0 0 0 0 lm_rcell
xrow_4  mlrow 0 0 0 0 0 lm_rcell
xrow_5  mlrow 0 0 0 0 0 lm_rcell
xrow_6  mlrow 0 0 0 0 0 lm_rcell
xrow_7  mlrow 0 0 0 0 0 lm_rcell
xrow_8  mlrow 0 0 0 0 0 lm_rcell
xrow_9  mlrow 0 0 0 0 0 lm_rcell
xrow_10 mlrow 0 0 0 0 0 lm_rcell
xrow_11 mlrow 0 0 0 0 0 lm_rcell
xrow_12 mlrow 0 0 0 0 0 lm_rcell
xrow_13 mlrow 0 0 0 0 0 lm_rcell
xrow_14 mlrow 0 0 0 0 0 lm_rcell
xrow_15 mlrow 0 0 0 0 0 lm_rcell
xrow_16 mlrow 0 0 0 0 0 lm_rcell
cml_0  ml_0  0 {c_ml}
cml_1  ml_1  0 {c_ml}
cml_2  ml_2  0 {c_ml}
cml_3  ml_3  0 {c_ml}
cml_4  ml_4  0 {c_ml}
cml_5  ml_5  0 {c_ml}
cml_6  ml_6  0 {c_ml}
cml_7  ml_7  0 {c_ml}
cml_8  ml_8  0 {c_ml}
cml_9  ml_9  0 {c_ml}
cml_10 ml_10 0 {c_ml}
cml_11 ml_11 0 {c_ml}
cml_12 ml_12 0 {c_ml}
cml_13 ml_13 0 {c_ml}
cml_14 ml_14 0 {c_ml}
cml_15 ml_15 0 {c_ml}
cml_16 rml   0 {c_ml}

* WORDLINE DRIVERS
* idle, with each wordline's 64 access gates and wire as 70 fF
vwl wl_pin 0 {vdd}
rwl wl_pin wl_en_n 50
xwl_0  wl_en_n wl_0  vddv 0 lm_wldrv
xwl_1  wl_en_n wl_1  vddv 0 lm_wldrv
xwl_2  wl_en_n wl_2  vddv 0 lm_wldrv
xwl_3  wl_en_n wl_3  vddv 0 lm_wldrv
xwl_4  wl_en_n wl_4  vddv 0 lm_wldrv
xwl_5  wl_en_n wl_5  vddv 0 lm_wldrv
xwl_6  wl_en_n wl_6  vddv 0 lm_wldrv
xwl_7  wl_en_n wl_7  vddv 0 lm_wldrv
xwl_8  wl_en_n wl_8  vddv 0 lm_wldrv
xwl_9  wl_en_n wl_9  vddv 0 lm_wldrv
xwl_10 wl_en_n wl_10 vddv 0 lm_wldrv
xwl_11 wl_en_n wl_11 vddv 0 lm_wldrv
xwl_12 wl_en_n wl_12 vddv 0 lm_wldrv
xwl_13 wl_en_n wl_13 vddv 0 lm_wldrv
xwl_14 wl_en_n wl_14 vddv 0 lm_wldrv
xwl_15 wl_en_n wl_15 vddv 0 lm_wldrv
cwl_0  wl_0  0 70f
cwl_1  wl_1  0 70f
cwl_2  wl_2  0 70f
cwl_3  wl_3  0 70f
cwl_4  wl_4  0 70f
cwl_5  wl_5  0 70f
cwl_6  wl_6  0 70f
cwl_7  wl_7  0 70f
cwl_8  wl_8  0 70f
cwl_9  wl_9  0 70f
cwl_10 wl_10 0 70f
cwl_11 wl_11 0 70f
cwl_12 wl_12 0 70f
cwl_13 wl_13 0 70f
cwl_14 wl_14 0 70f
cwl_15 wl_15 0 70f

.save v(sleep) v(hdr_on) v(vddv) v(vdd) i(vsup) i(vrs) i(vrow) v(xhd.hg) v(xhd.cg)
.save @n.xhd.xhdr.nsg13_lv_pmos[ids] @n.xhd.xclp.nsg13_lv_nmos[ids]

.control
set num_threads=1
option klu
option method=gear

* MATCHLINE CAPACITANCE
* declared before the first analysis, so that the second one still sees it
let c_ml_ff = -1
tran 5p 2n
let c_row = integ(-i(vrow))
let c_ml_ff = c_row[length(c_row) - 1] / supply * 1e15
if c_ml_ff lt 10 or c_ml_ff gt 200
  echo matchline capacitance $&c_ml_ff fF is out of range
  quit 1
end
let c_ml_value = c_ml_ff * 1e-15
alterparam c_ml = $&c_ml_value
reset

* WAKE AND CLAMP
tran 5p 36n 0 5p

* MEASUREMENTS
* each one starts from a value that no measurement returns, because a failed meas keeps the old value
let half = supply / 2
let settled = 0.95 * supply
let tenth = supply / 10
foreach name t_on t_ramp t_off t_clamp vddv_end
  let $name = -1e30
end
meas tran t_on when v(hdr_on)=half rise=1
meas tran t_ramp when v(vddv)=settled rise=1 td=$&t_on
meas tran t_off when v(hdr_on)=half fall=1 td=$&t_ramp
meas tran t_clamp when v(vddv)=tenth fall=1 td=$&t_off
meas tran vddv_end find v(vddv) at=35.9n
foreach name t_on t_ramp t_off t_clamp vddv_end
  let value = $name
  if value lt -1e29
    echo measurement $name failed
    quit 1
  end
end

* THROUGH CURRENT
* the part of the header current that also flows in the clamp, on each edge
let header = abs(@n.xhd.xhdr.nsg13_lv_pmos[ids])
let clamp = abs(@n.xhd.xclp.nsg13_lv_nmos[ids])
let both = (header lt clamp) * header + (header ge clamp) * clamp
let on_window = (time gt t_on - 0.5n) * (time lt t_off - 0.5n)
let off_window = time gt t_off - 0.5n
let supply_current = -i(vsup)

* VREF WHILE CLAMPED
* the operating point at the start of the run has the rail clamped
let vref_current = -i(vrs)

* FIGURES
let t_ramp_ns = (t_ramp - t_on) * 1e9
let t_clamp_ns = (t_clamp - t_off) * 1e9
let vddv_clamped_mv = vddv_end * 1000
let i_rush_ma = vecmax(supply_current * on_window) * 1000
let i_through_on_ua = vecmax(both * on_window) * 1e6
let i_through_off_ua = vecmax(both * off_window) * 1e6
let i_vref_clamped_ua = vref_current[0] * 1e6
print c_ml_ff t_ramp_ns i_rush_ma t_clamp_ns vddv_clamped_mv i_through_on_ua i_through_off_ua i_vref_clamped_ua
.endc
.end
