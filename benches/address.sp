Write address from kit flops: no runt on the wordline of a newly addressed row
.include ../build/ctrl/lm_ctrl.spice
.param vdd=1.2
.csparam supply={vdd}

* SUPPLIES
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 1
cdd vdd 0 10p

* PINS
* the controller wakes from reset with sleep low and is ready by 40 ns. we and waddr leave
* sg13g2 flops on the rising clk edge: row 0 at 45 ns, row 15 at 55 ns, row 0 at 65 ns, so
* every address bit and we change on an edge that closes another row's wordline
vck clk_pin 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
rck clk_pin clk 50
vrs rst_pin 0 pwl(0 0 2.95n 0 3.05n {vdd})
rrs rst_pin rst_n 50
vlo low_pin 0 0
rsl low_pin sleep 50
rse low_pin search 50
vwe we_pin 0 pwl(0 0 42.95n 0 43.05n {vdd} 72.95n {vdd} 73.05n 0)
rwe we_pin we_d 50
vwa addr_pin 0 pwl(0 0 52.95n 0 53.05n {vdd} 62.95n {vdd} 63.05n 0)
rwa addr_pin addr_d 50
xfwe we clk we_d rst_n vdd 0 sg13g2_dfrbpq_1
xfa0 waddr_0 clk addr_d rst_n vdd 0 sg13g2_dfrbpq_1
xfa1 waddr_1 clk addr_d rst_n vdd 0 sg13g2_dfrbpq_1
xfa2 waddr_2 clk addr_d rst_n vdd 0 sg13g2_dfrbpq_1
xfa3 waddr_3 clk addr_d rst_n vdd 0 sg13g2_dfrbpq_1
* a pin's wire into the macro
cw_we we 0 5f
cw_a0 waddr_0 0 5f
cw_a1 waddr_1 0 5f
cw_a2 waddr_2 0 5f
cw_a3 waddr_3 0 5f

* CONTROLLER
xdut clk rst_n sleep search we waddr_0 waddr_1 waddr_2 waddr_3 wake_ok
+ done_0 done_1 done_2 done_3 done_4 done_5 done_6 done_7 done_8 done_9 done_10 done_11 done_12 done_13 done_14 done_15 done_16
+ ready valid hdr_on park go_set wen
+ wl_en_n_0 wl_en_n_1 wl_en_n_2 wl_en_n_3 wl_en_n_4 wl_en_n_5 wl_en_n_6 wl_en_n_7
+ wl_en_n_8 wl_en_n_9 wl_en_n_10 wl_en_n_11 wl_en_n_12 wl_en_n_13 wl_en_n_14 wl_en_n_15
+ vdd 0 lm_ctrl

* POWER GATING
xhd hdr_on vdd vddv 0 lm_header
xwk vddv hdr_on wake_ok vdd 0 lm_wakedet
cgated vddv 0 3p
* every done stays low, as with the latches reset
vdn done_pin 0 0
rdn0 done_pin done_0 50
rdn1 done_pin done_1 50
rdn2 done_pin done_2 50
rdn3 done_pin done_3 50
rdn4 done_pin done_4 50
rdn5 done_pin done_5 50
rdn6 done_pin done_6 50
rdn7 done_pin done_7 50
rdn8 done_pin done_8 50
rdn9 done_pin done_9 50
rdn10 done_pin done_10 50
rdn11 done_pin done_11 50
rdn12 done_pin done_12 50
rdn13 done_pin done_13 50
rdn14 done_pin done_14 50
rdn15 done_pin done_15 50
rdn16 done_pin done_16 50
xgo go go_set vddv 0 sg13g2_buf_16
cw_go go 0 20f
cw_wen wen 0 17f

* WORDLINES
* each wordline carries 16 access gate pairs and 17 fF of wire, about 30 fF
cw_e0 wl_en_n_0 0 6f
xwl_0 wl_en_n_0 wl_0 vddv 0 lm_wldrv
cwl_0 wl_0 0 30f
cw_e1 wl_en_n_1 0 6f
xwl_1 wl_en_n_1 wl_1 vddv 0 lm_wldrv
cwl_1 wl_1 0 30f
cw_e2 wl_en_n_2 0 6f
xwl_2 wl_en_n_2 wl_2 vddv 0 lm_wldrv
cwl_2 wl_2 0 30f
cw_e3 wl_en_n_3 0 6f
xwl_3 wl_en_n_3 wl_3 vddv 0 lm_wldrv
cwl_3 wl_3 0 30f
cw_e4 wl_en_n_4 0 6f
xwl_4 wl_en_n_4 wl_4 vddv 0 lm_wldrv
cwl_4 wl_4 0 30f
cw_e5 wl_en_n_5 0 6f
xwl_5 wl_en_n_5 wl_5 vddv 0 lm_wldrv
cwl_5 wl_5 0 30f
cw_e6 wl_en_n_6 0 6f
xwl_6 wl_en_n_6 wl_6 vddv 0 lm_wldrv
cwl_6 wl_6 0 30f
cw_e7 wl_en_n_7 0 6f
xwl_7 wl_en_n_7 wl_7 vddv 0 lm_wldrv
cwl_7 wl_7 0 30f
cw_e8 wl_en_n_8 0 6f
xwl_8 wl_en_n_8 wl_8 vddv 0 lm_wldrv
cwl_8 wl_8 0 30f
cw_e9 wl_en_n_9 0 6f
xwl_9 wl_en_n_9 wl_9 vddv 0 lm_wldrv
cwl_9 wl_9 0 30f
cw_e10 wl_en_n_10 0 6f
xwl_10 wl_en_n_10 wl_10 vddv 0 lm_wldrv
cwl_10 wl_10 0 30f
cw_e11 wl_en_n_11 0 6f
xwl_11 wl_en_n_11 wl_11 vddv 0 lm_wldrv
cwl_11 wl_11 0 30f
cw_e12 wl_en_n_12 0 6f
xwl_12 wl_en_n_12 wl_12 vddv 0 lm_wldrv
cwl_12 wl_12 0 30f
cw_e13 wl_en_n_13 0 6f
xwl_13 wl_en_n_13 wl_13 vddv 0 lm_wldrv
cwl_13 wl_13 0 30f
cw_e14 wl_en_n_14 0 6f
xwl_14 wl_en_n_14 wl_14 vddv 0 lm_wldrv
cwl_14 wl_14 0 30f
cw_e15 wl_en_n_15 0 6f
xwl_15 wl_en_n_15 wl_15 vddv 0 lm_wldrv
cwl_15 wl_15 0 30f

.save v(clk) v(ready) v(wl_0) v(wl_15) v(wl_en_n_0) v(wl_en_n_15)

.control
set num_threads=1
option klu
option method=gear
tran 10p 80n 0 10p

* READY
let half = supply / 2
let t_ready = -1e30
meas tran t_ready when v(ready)=half rise=1
if t_ready lt -1e29 or t_ready gt 44n
  echo ready did not rise before the first write
  quit 1
end

* RUNTS
* a row that was not written in the low phase before an edge must keep its wordline low
* through that edge; the three windows follow the writes above
let runt = 0
meas tran peak_first max v(wl_0) from=44.9n to=46.0n
let runt = (runt gt peak_first) * runt + (runt le peak_first) * peak_first
meas tran peak_second max v(wl_15) from=54.9n to=56.0n
let runt = (runt gt peak_second) * runt + (runt le peak_second) * peak_second
meas tran peak_third max v(wl_0) from=64.9n to=66.0n
let runt = (runt gt peak_third) * runt + (runt le peak_third) * peak_third

* WRITES
* each written row's wordline must still open in its low phase
let opened = 0
meas tran open_first max v(wl_0) from=50.2n to=54.2n
let opened = opened + (open_first gt 0.9 * supply)
meas tran open_second max v(wl_15) from=60.2n to=64.2n
let opened = opened + (open_second gt 0.9 * supply)
meas tran open_third max v(wl_0) from=70.2n to=74.2n
let opened = opened + (open_third gt 0.9 * supply)

* FIGURES
let wl_runt_frac = runt / supply
let missing_writes = 3 - opened
print wl_runt_frac missing_writes
.endc
.end
