Header and wake detector with device mismatch: one sample a run, hdr_on to wake_ok and threshold
.param vdd=1.2

* SUPPLIES
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 1

* HEADER ENABLE
* one step through 50 ohm with a 100 ps edge, from a clamped rail
vhdr hdr_pin 0 pwl(0 0 1n 0 1.1n {vdd})
rhdr hdr_pin hdr_on 50
cw_hdr hdr_on 0 5f

* HEADER AND DETECTOR
xhd hdr_on vdd vddv 0 lm_header
xwk vddv hdr_on wake_ok vdd 0 lm_wakedet

* GATED DOMAIN
* the periphery on vddv beside the header's own decoupling: with 4 pF, hdr_on to wake_ok
* without mismatch is 0.03 to 0.16 ns longer at the slow corners than sleep to wake_ok in
* the whole macro's wake bench, so the load is if anything heavier than the periphery
cgated vddv 0 4p

* WAKE_OK LOAD
* the controller's synchroniser flop and its first precharge-interval delay gate
xsync sync_q 0 wake_ok vdd vdd 0 sg13g2_dfrbpq_1
xdelay delay_x wake_ok vdd 0 sg13g2_dlygate4sd3_1
cw_wake wake_ok 0 5f

* THRESHOLD RAMP
* a second detector, a mismatch sample of its own, on a quiet supply, armed at 1 ns, sees its
* input rise from 0.88 vdd to vdd over 38 ns (3.4 to 4.2 mV/ns); the detector's delay near
* balance puts the threshold it reads 0.6 to 1 % of vdd above a dc sweep's trip point
vsweep_sup sweep_sup_pin 0 {vdd}
rsweep_sup sweep_sup_pin vdd_sweep 1
vsweep_arm sweep_arm_pin 0 pwl(0 0 1n 0 1.1n {vdd})
rsweep_arm sweep_arm_pin sweep_arm 50
vsweep sweep_pin 0 pwl(0 {0.88 * vdd} 2n {0.88 * vdd} 40n {vdd})
rsweep sweep_pin sweep 50
xsweep sweep sweep_arm wake_sweep vdd_sweep 0 lm_wakedet
csweep wake_sweep 0 10f

.control
set num_threads=1
option method=gear
tran 20p 40n

* MEASUREMENTS
* each one starts from a value that no measurement returns, because a failed meas keeps the old value
let half = v(vdd)[length(v(vdd)) - 1] / 2
let t_start = -1e30
let t_wake = -1e30
meas tran t_start when v(hdr_on)=half rise=1
if t_start lt -1e29
  echo measurement t_start failed
  quit 1
end
meas tran t_wake when v(wake_ok)=half rise=1 td=$&t_start
meas tran vddv_end find v(vddv) at=40n
meas tran vdd_end find v(vdd) at=40n
let rail_end_frac = vddv_end / vdd_end
print rail_end_frac

* FIGURES
* a sample whose wake_ok has not risen 39 ns after header enable never wakes: the rail has
* settled and the detector's comparator is static; it prints no wake time
if t_wake lt -1e29
  let never_wakes = 1
  echo wake_ok did not rise within 39 ns of header enable
else
  let never_wakes = 0
  let wake_ok_ns = (t_wake - t_start) * 1e9
  print wake_ok_ns
end
print never_wakes

* RISING THRESHOLD
* a sample whose threshold lies above vdd prints none
let rise_t = -1e30
meas tran rise_t when v(wake_sweep)=half rise=1
if rise_t lt -1e29
  echo the second detector did not trip below vdd
else
  meas tran rise_v find v(sweep) at=$&rise_t
  meas tran sweep_vdd find v(vdd_sweep) at=$&rise_t
  let threshold_rise_frac = rise_v / sweep_vdd
  print threshold_rise_frac
end
.endc
.end
