* SUPPLIES
* vdd through 1 ohm; vsense measures the macro's own supply current
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd_src 1
vsense vdd_src vdd 0
* 10 pF of grid decoupling ahead of the current sense, outside what vsense measures. With the
* bare 1 ohm feed the macro bench at fast_hot stopped with 'timestep too small' at vdd_src.
cdec vdd_src 0 10p
vload vdd_load 0 {vdd}
vrs vref_pin 0 {vref_frac*vdd}
rrs vref_pin vref 10k

* MACRO
xdut vdd 0 vref clk rst_n sleep search
+ key_0 key_1 key_2 key_3 key_4 key_5 key_6 key_7 key_8 key_9 key_10 key_11 key_12 key_13 key_14 key_15
+ we waddr_0 waddr_1 waddr_2 waddr_3
+ wdata_0 wdata_1 wdata_2 wdata_3 wdata_4 wdata_5 wdata_6 wdata_7 wdata_8 wdata_9 wdata_10 wdata_11 wdata_12 wdata_13 wdata_14 wdata_15
+ wcare_0 wcare_1 wcare_2 wcare_3 wcare_4 wcare_5 wcare_6 wcare_7 wcare_8 wcare_9 wcare_10 wcare_11 wcare_12 wcare_13 wcare_14 wcare_15
+ ready valid
+ match_0 match_1 match_2 match_3 match_4 match_5 match_6 match_7 match_8 match_9 match_10 match_11 match_12 match_13 match_14 match_15
+ latchmatch

* WAKE DETECTOR STATE
* every bench starts awake with the rail up, where the detector's latch is set and its
* comparator disarmed: set held low by hold, the mirror's gate pulled low. Without these the
* operating point at slow_cold failed in gmin and source stepping once the latch was added.
* cmp_n is left free: disarmed, it floats with the switched-off mirror source, and holding it
* at vdd stopped the macro bench at fast_hot with 'timestep too small' at 0.25 ns.
.ic v(xdut.xwk.q)={vdd} v(xdut.xwk.qb)=0 v(xdut.xwk.arm)=0 v(xdut.xwk.arm_n)={vdd}
.ic v(xdut.xwk.set)=0 v(xdut.xwk.clear)=0 v(xdut.xwk.hold)={vdd} v(xdut.xwk.mir)=0

* PIN LOADS
* a flip-flop input and 5 fF on every flag pin, the flops on a supply of their own
xl_v  lq_v  0 valid    vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_r  lq_r  0 ready    vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_0  lq_0  0 match_0  vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_1  lq_1  0 match_1  vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_2  lq_2  0 match_2  vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_3  lq_3  0 match_3  vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_4  lq_4  0 match_4  vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_5  lq_5  0 match_5  vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_6  lq_6  0 match_6  vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_7  lq_7  0 match_7  vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_8  lq_8  0 match_8  vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_9  lq_9  0 match_9  vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_10 lq_10 0 match_10 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_11 lq_11 0 match_11 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_12 lq_12 0 match_12 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_13 lq_13 0 match_13 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_14 lq_14 0 match_14 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xl_15 lq_15 0 match_15 vdd_load vdd_load 0 sg13g2_dfrbpq_1
cl_v  valid    0 5f
cl_r  ready    0 5f
cl_0  match_0  0 5f
cl_1  match_1  0 5f
cl_2  match_2  0 5f
cl_3  match_3  0 5f
cl_4  match_4  0 5f
cl_5  match_5  0 5f
cl_6  match_6  0 5f
cl_7  match_7  0 5f
cl_8  match_8  0 5f
cl_9  match_9  0 5f
cl_10 match_10 0 5f
cl_11 match_11 0 5f
cl_12 match_12 0 5f
cl_13 match_13 0 5f
cl_14 match_14 0 5f
cl_15 match_15 0 5f
