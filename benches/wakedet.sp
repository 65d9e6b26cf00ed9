Header and wake detector on the loaded gated rail: wake, clamp, wake, two short off pulses
.param vdd=1.2
.param first_pulse=2.0n
.param second_pulse=3.2n
.csparam supply={vdd}

* SUPPLIES
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 1

* HEADER ENABLE
* clamped start, wake, off until fully clamped, normal wake, then two short off pulses.
* The clamp comes on a break-before-make delay after hdr_on falls, and that delay varies
* by a factor of two over the corners, so two widths are needed for every corner to see
* one pulse end with vddv between 0.45 and 0.7 vdd.
vhdr hdr_pin 0 pwl(0 0 1n 0 1.1n {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd}
+ 55n {vdd} 55.1n 0 {55n + first_pulse} 0 {55.1n + first_pulse} {vdd}
+ 70n {vdd} 70.1n 0 {70n + second_pulse} 0 {70.1n + second_pulse} {vdd})
rhdr hdr_pin hdr_on 50
cw_hdr hdr_on 0 5f

* HEADER AND DETECTOR
xhd hdr_on vdd vddv 0 lm_header
xwk vddv hdr_on wake_ok vdd 0 lm_wakedet

* GATED DOMAIN
* 17 search-line drivers, 17 latches with their matchlines and the sense clock draw about
* 1.4 pF worth of charge while the rail ramps with precharge on
cgated vddv 0 1.4p
cw_vddv vddv 0 40f

* WAKE_OK LOAD
* the controller's synchroniser flop and its first precharge-interval delay gate
xsync sync_q 0 wake_ok vdd vdd 0 sg13g2_dfrbpq_1
xdelay delay_x wake_ok vdd 0 sg13g2_dlygate4sd3_1
cw_wake wake_ok 0 5f

* THRESHOLD RAMP
* a second detector on a quiet supply of its own, armed at 2 ns, sees its input rise slowly
* from 0.85 vdd to vdd, then dip to 0.7 vdd while armed, which must not clear it
vsweep_sup sweep_sup_pin 0 {vdd}
rsweep_sup sweep_sup_pin vdd_sweep 1
vsweep_arm sweep_arm_pin 0 pwl(0 0 2n 0 2.1n {vdd})
rsweep_arm sweep_arm_pin sweep_arm 50
vsweep sweep_pin 0 pwl(0 {0.85 * vdd} 3n {0.85 * vdd} 63n {vdd} 70n {vdd} 71n {0.7 * vdd} 74n {0.7 * vdd} 75n {vdd})
rsweep sweep_pin sweep 50
xsweep sweep sweep_arm wake_sweep vdd_sweep 0 lm_wakedet
csweep wake_sweep 0 10f

.control
set num_threads=1
option method=gear
tran 5p 85n

* MEASUREMENTS
* each one starts from a value that no measurement returns, because a failed meas keeps the old value
let half = supply / 2
let tenth = supply / 10
let settled = 0.95 * supply
foreach name t_start t_start_wake t_off t_clamped t_on t_settled t_wake vddv_wake vdd_wake t_first t_first_clear t_first_return vddv_first vdd_first t_first_again t_second t_second_clear t_second_return vddv_second vdd_second t_second_again
  let $name = -1e30
end
meas tran t_start when v(hdr_on)=half rise=1
meas tran t_start_wake when v(wake_ok)=half rise=1 td=$&t_start
meas tran t_off when v(hdr_on)=half fall=1
meas tran t_clamped when v(vddv)=tenth fall=1 td=$&t_off
meas tran t_on when v(hdr_on)=half rise=2
meas tran t_settled when v(vddv)=settled rise=1 td=$&t_on
meas tran t_wake when v(wake_ok)=half rise=1 td=$&t_on
meas tran vddv_wake find v(vddv) at=$&t_wake
meas tran vdd_wake find v(vdd) at=$&t_wake
meas tran t_first when v(hdr_on)=half fall=2
meas tran t_first_clear when v(wake_ok)=half fall=1 td=$&t_first
meas tran t_first_return when v(hdr_on)=half rise=3
meas tran vddv_first find v(vddv) at=$&t_first_return
meas tran vdd_first find v(vdd) at=$&t_first_return
meas tran t_first_again when v(wake_ok)=half rise=1 td=$&t_first
meas tran t_second when v(hdr_on)=half fall=3
meas tran t_second_clear when v(wake_ok)=half fall=1 td=$&t_second
meas tran t_second_return when v(hdr_on)=half rise=4
meas tran vddv_second find v(vddv) at=$&t_second_return
meas tran vdd_second find v(vdd) at=$&t_second_return
meas tran t_second_again when v(wake_ok)=half rise=1 td=$&t_second

* CHECKS
* a missing fall or rise of wake_ok around a short pulse is a design error, counted below
foreach name t_start t_start_wake t_off t_clamped t_on t_settled t_wake vddv_wake vdd_wake t_first t_first_return vddv_first vdd_first t_second t_second_return vddv_second vdd_second
  let value = $name
  if value lt -1e29
    echo measurement $name failed
    quit 1
  end
end
if t_start_wake gt t_off
  echo wake_ok did not rise after the first enable
  quit 1
end

* SHORT PULSES
* wake_ok must fall within each pulse, stay low until vddv is back above 0.9 vdd, and rise again
let low_rail = (v(wake_ok) gt half) * (v(vddv) lt 0.9 * v(vdd))
let first_window = (time gt t_first) * (time lt t_second)
let second_window = time gt t_second
let first_cleared = (t_first_clear gt t_first) * (t_first_clear lt t_first_return)
let second_cleared = (t_second_clear gt t_second) * (t_second_clear lt t_second_return)
let first_again = (t_first_again gt t_first) * (t_first_again lt t_second)
let second_again = t_second_again gt t_second
let short_wake_errors = vecmax(low_rail * first_window) + vecmax(low_rail * second_window)
let short_wake_errors = short_wake_errors + 4 - first_cleared - second_cleared - first_again - second_again

* FIGURES
let start_wake_ok_ns = (t_start_wake - t_start) * 1e9
let wake_ok_ns = (t_wake - t_on) * 1e9
let detector_ns = (t_wake - t_settled) * 1e9
let vddv_at_wake_ok_frac = vddv_wake / vdd_wake
let first_clear_ns = (t_first_clear - t_first) * 1e9
let second_clear_ns = (t_second_clear - t_second) * 1e9
let rail_fall_ns = (t_clamped - t_off) * 1e9
let first_return_frac = vddv_first / vdd_first
let second_return_frac = vddv_second / vdd_second
print start_wake_ok_ns wake_ok_ns detector_ns vddv_at_wake_ok_frac short_wake_errors rail_fall_ns first_return_frac second_return_frac

* a clear that comes only after the pulse has ended belongs to another event and is not printed
if first_cleared * second_cleared
  let wake_ok_clear_ns = first_clear_ns
  if second_clear_ns gt first_clear_ns
    let wake_ok_clear_ns = second_clear_ns
  end
  print wake_ok_clear_ns
else
  echo wake_ok did not fall within a short pulse
end

* RISING THRESHOLD
* the ramp moves 2.5 mV/ns, so the detector's own delay shifts the threshold by about 1 mV
let rise_t = -1e30
meas tran rise_t when v(wake_sweep)=half rise=1
if rise_t lt -1e29
  echo measurement rise_t failed
  quit 1
end
meas tran rise_v find v(sweep) at=$&rise_t
let held_from = rise_t + 0.5e-9
meas tran held_min min v(wake_sweep) from=$&held_from to=85n
let threshold_rise_frac = rise_v / supply
let dip_clears = held_min lt half
print threshold_rise_frac dip_clears
.endc
.end
