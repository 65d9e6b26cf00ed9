Sense latch input offset, one mismatch sample, found by bisection
.param vdd=1.2
.param vref_frac=0.78
.param dv=0

* SUPPLIES
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 1
xhd vdd vdd vddv 0 lm_header
vrs vref_pin 0 {vref_frac*vdd}
rrs vref_pin vref 10k
xvr vref 0 lm_vrefcap

* MATCHLINE
* set through 100 kohm, so it floats on the time scale of the decision as in the array,
* and settles to 0.1 mV within the 44 ns from the end of precharge to the sense edge
vml ml_pin 0 {vref_frac*vdd + dv}
rml ml_pin ml 100k
xr_0  ml 0 0 0 0 0 lm_rcell
xr_1  ml 0 0 0 0 0 lm_rcell
xr_2  ml 0 0 0 0 0 lm_rcell
xr_3  ml 0 0 0 0 0 lm_rcell
xr_4  ml 0 0 0 0 0 lm_rcell
xr_5  ml 0 0 0 0 0 lm_rcell
xr_6  ml 0 0 0 0 0 lm_rcell
xr_7  ml 0 0 0 0 0 lm_rcell
xr_8  ml 0 0 0 0 0 lm_rcell
xr_9  ml 0 0 0 0 0 lm_rcell
xr_10 ml 0 0 0 0 0 lm_rcell
xr_11 ml 0 0 0 0 0 lm_rcell
xr_12 ml 0 0 0 0 0 lm_rcell
xr_13 ml 0 0 0 0 0 lm_rcell
xr_14 ml 0 0 0 0 0 lm_rcell
xr_15 ml 0 0 0 0 0 lm_rcell
xr_16 ml 0 0 0 0 0 lm_rcell

* LATCH
* precharge for the first nanosecond, then sclk from a kit buffer through 50 ohm
vgo go 0 pwl(0 0 1n 0 1.1n {vdd})
vck sclk_pin 0 pwl(0 0 45n 0 45.1n {vdd})
rck sclk_pin sclk_in 50
xck sclk sclk_in vdd 0 sg13g2_buf_8
cck sclk 0 100f
xrf vref vrl 0 lm_vrefrc
xdut ml vrl go sclk 0 flag done vddv 0 lm_mlsense

.control
set num_threads=1
option klu
let low = -0.1
let high = 0.1
let step = 0
repeat 12
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 20p 49n
  let decided = v(done)[length(v(done)) - 1]
  let matched = v(flag)[length(v(flag)) - 1]
  if decided < 0.5 * vdd
    echo bisection step $&step did not decide
    quit 1
  end
  if matched > 0.5 * vdd
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1000
if abs(offset_mv) > 99
  echo offset outside the bisection range
  quit 1
end
print offset_mv
.endc
.end
