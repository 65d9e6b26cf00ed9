Writes launched by kit flops on clk: one TCAM cell on a 16-row column, each state written and back, then held
.param vdd=1.2
.csparam supply={vdd}

* SUPPLIES
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 1

* GATED RAIL
* the wordline drivers sit on vddv, behind the header, which is on for the whole run
xhd vdd vdd vddv 0 lm_header

* PINS
* we, the row select and the data leave sg13g2 flops on the rising clk edge, as from the
* user's logic, so the bit lines move a clock-to-output delay after the edge that closes the
* wordline. Each flop's D moves 2 ns ahead of its edge. Column 0 has flops of its own, the
* other fifteen columns share one pair.
vclk clk_pin 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
rclk clk_pin clk 50
vwe we_pin 0 pwl(0 0 2.95n 0 3.05n {vdd} 72.95n {vdd} 73.05n 0)
rwe we_pin we_d 50
vdat data_pin 0 pwl(0 0 12.95n 0 13.05n {vdd} 22.95n {vdd} 23.05n 0 52.95n 0 53.05n {vdd} 62.95n {vdd} 63.05n 0)
rdat data_pin wdata_d 50
vcar care_pin 0 pwl(0 {vdd} 22.95n {vdd} 23.05n 0 32.95n 0 33.05n {vdd} 42.95n {vdd} 43.05n 0 52.95n 0 53.05n {vdd})
rcar care_pin wcare_d 50
* the user's reset holds the flops clear until 1 ns
vrst rst_pin 0 pwl(0 0 0.95n 0 1.05n {vdd})
rrst rst_pin rst_n 50
xfwe we clk we_d rst_n vdd 0 sg13g2_dfrbpq_1
xfrow row_select clk we_d rst_n vdd 0 sg13g2_dfrbpq_1
xfdat wdata_0 clk wdata_d rst_n vdd 0 sg13g2_dfrbpq_1
xfcar wcare_0 clk wcare_d rst_n vdd 0 sg13g2_dfrbpq_1
xfdat2 wdata clk wdata_d rst_n vdd 0 sg13g2_dfrbpq_1
xfcar2 wcare clk wcare_d rst_n vdd 0 sg13g2_dfrbpq_1
* a pin's wire into the macro
cw_we we 0 5f
cw_row row_select 0 5f
cw_dat0 wdata_0 0 5f
cw_car0 wcare_0 0 5f

* CONTROLLER GATES
* the controller's clock gate and inverter, its write enable and one wordline NAND per row
xcg clk_gated clk vdd vdd 0 sg13g2_and2_1
xci clk_gated_n clk_gated vdd 0 sg13g2_inv_2
xwe wen we vdd vdd 0 sg13g2_and2_2
cw_wen wen 0 17f
xwg_0 wl_en_n_0 row_select clk_gated_n vdd 0 sg13g2_nand2_1
xwg_1 wl_en_n_1 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_2 wl_en_n_2 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_3 wl_en_n_3 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_4 wl_en_n_4 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_5 wl_en_n_5 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_6 wl_en_n_6 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_7 wl_en_n_7 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_8 wl_en_n_8 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_9 wl_en_n_9 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_10 wl_en_n_10 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_11 wl_en_n_11 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_12 wl_en_n_12 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_13 wl_en_n_13 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_14 wl_en_n_14 0 clk_gated_n vdd 0 sg13g2_nand2_1
xwg_15 wl_en_n_15 0 clk_gated_n vdd 0 sg13g2_nand2_1
cw_w0 wl_en_n_0 0 6f
cw_w1 wl_en_n_1 0 6f
cw_w2 wl_en_n_2 0 6f
cw_w3 wl_en_n_3 0 6f
cw_w4 wl_en_n_4 0 6f
cw_w5 wl_en_n_5 0 6f
cw_w6 wl_en_n_6 0 6f
cw_w7 wl_en_n_7 0 6f
cw_w8 wl_en_n_8 0 6f
cw_w9 wl_en_n_9 0 6f
cw_w10 wl_en_n_10 0 6f
cw_w11 wl_en_n_11 0 6f
cw_w12 wl_en_n_12 0 6f
cw_w13 wl_en_n_13 0 6f
cw_w14 wl_en_n_14 0 6f
cw_w15 wl_en_n_15 0 6f

* WORDLINE DRIVERS
xwl_0 wl_en_n_0 wl_0 vddv 0 lm_wldrv
xwl_1 wl_en_n_1 wl_1 vddv 0 lm_wldrv
xwl_2 wl_en_n_2 wl_2 vddv 0 lm_wldrv
xwl_3 wl_en_n_3 wl_3 vddv 0 lm_wldrv
xwl_4 wl_en_n_4 wl_4 vddv 0 lm_wldrv
xwl_5 wl_en_n_5 wl_5 vddv 0 lm_wldrv
xwl_6 wl_en_n_6 wl_6 vddv 0 lm_wldrv
xwl_7 wl_en_n_7 wl_7 vddv 0 lm_wldrv
xwl_8 wl_en_n_8 wl_8 vddv 0 lm_wldrv
xwl_9 wl_en_n_9 wl_9 vddv 0 lm_wldrv
xwl_10 wl_en_n_10 wl_10 vddv 0 lm_wldrv
xwl_11 wl_en_n_11 wl_11 vddv 0 lm_wldrv
xwl_12 wl_en_n_12 wl_12 vddv 0 lm_wldrv
xwl_13 wl_en_n_13 wl_13 vddv 0 lm_wldrv
xwl_14 wl_en_n_14 wl_14 vddv 0 lm_wldrv
xwl_15 wl_en_n_15 wl_15 vddv 0 lm_wldrv

* BIT-LINE DRIVERS
* every column of the written row has its own driver, so wen and wl_0 carry their full loads
xwd_0 wen wdata_0 wcare_0 blx_0 blxb_0 bly_0 blyb_0 vddv 0 lm_wdrv
xwd_1 wen wdata wcare blx_1 blxb_1 bly_1 blyb_1 vddv 0 lm_wdrv
xwd_2 wen wdata wcare blx_2 blxb_2 bly_2 blyb_2 vddv 0 lm_wdrv
xwd_3 wen wdata wcare blx_3 blxb_3 bly_3 blyb_3 vddv 0 lm_wdrv
xwd_4 wen wdata wcare blx_4 blxb_4 bly_4 blyb_4 vddv 0 lm_wdrv
xwd_5 wen wdata wcare blx_5 blxb_5 bly_5 blyb_5 vddv 0 lm_wdrv
xwd_6 wen wdata wcare blx_6 blxb_6 bly_6 blyb_6 vddv 0 lm_wdrv
xwd_7 wen wdata wcare blx_7 blxb_7 bly_7 blyb_7 vddv 0 lm_wdrv
xwd_8 wen wdata wcare blx_8 blxb_8 bly_8 blyb_8 vddv 0 lm_wdrv
xwd_9 wen wdata wcare blx_9 blxb_9 bly_9 blyb_9 vddv 0 lm_wdrv
xwd_10 wen wdata wcare blx_10 blxb_10 bly_10 blyb_10 vddv 0 lm_wdrv
xwd_11 wen wdata wcare blx_11 blxb_11 bly_11 blyb_11 vddv 0 lm_wdrv
xwd_12 wen wdata wcare blx_12 blxb_12 bly_12 blyb_12 vddv 0 lm_wdrv
xwd_13 wen wdata wcare blx_13 blxb_13 bly_13 blyb_13 vddv 0 lm_wdrv
xwd_14 wen wdata wcare blx_14 blxb_14 bly_14 blyb_14 vddv 0 lm_wdrv
xwd_15 wen wdata wcare blx_15 blxb_15 bly_15 blyb_15 vddv 0 lm_wdrv

* CELLS
* xc_0_0 is the cell under test. Row 0 fills the wordline, and rows 1 to 15 of column 0
* fill its bit lines. Matchlines sit at their precharge level and search lines are parked.
xc_0_0 vdd 0 0 wl_0 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_0_1 vdd 0 0 wl_0 blx_1 blxb_1 bly_1 blyb_1 vdd 0 lm_cell
xc_0_2 vdd 0 0 wl_0 blx_2 blxb_2 bly_2 blyb_2 vdd 0 lm_cell
xc_0_3 vdd 0 0 wl_0 blx_3 blxb_3 bly_3 blyb_3 vdd 0 lm_cell
xc_0_4 vdd 0 0 wl_0 blx_4 blxb_4 bly_4 blyb_4 vdd 0 lm_cell
xc_0_5 vdd 0 0 wl_0 blx_5 blxb_5 bly_5 blyb_5 vdd 0 lm_cell
xc_0_6 vdd 0 0 wl_0 blx_6 blxb_6 bly_6 blyb_6 vdd 0 lm_cell
xc_0_7 vdd 0 0 wl_0 blx_7 blxb_7 bly_7 blyb_7 vdd 0 lm_cell
xc_0_8 vdd 0 0 wl_0 blx_8 blxb_8 bly_8 blyb_8 vdd 0 lm_cell
xc_0_9 vdd 0 0 wl_0 blx_9 blxb_9 bly_9 blyb_9 vdd 0 lm_cell
xc_0_10 vdd 0 0 wl_0 blx_10 blxb_10 bly_10 blyb_10 vdd 0 lm_cell
xc_0_11 vdd 0 0 wl_0 blx_11 blxb_11 bly_11 blyb_11 vdd 0 lm_cell
xc_0_12 vdd 0 0 wl_0 blx_12 blxb_12 bly_12 blyb_12 vdd 0 lm_cell
xc_0_13 vdd 0 0 wl_0 blx_13 blxb_13 bly_13 blyb_13 vdd 0 lm_cell
xc_0_14 vdd 0 0 wl_0 blx_14 blxb_14 bly_14 blyb_14 vdd 0 lm_cell
xc_0_15 vdd 0 0 wl_0 blx_15 blxb_15 bly_15 blyb_15 vdd 0 lm_cell
xc_1_0 vdd 0 0 wl_1 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_2_0 vdd 0 0 wl_2 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_3_0 vdd 0 0 wl_3 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_4_0 vdd 0 0 wl_4 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_5_0 vdd 0 0 wl_5 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_6_0 vdd 0 0 wl_6 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_7_0 vdd 0 0 wl_7 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_8_0 vdd 0 0 wl_8 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_9_0 vdd 0 0 wl_9 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_10_0 vdd 0 0 wl_10 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_11_0 vdd 0 0 wl_11 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_12_0 vdd 0 0 wl_12 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_13_0 vdd 0 0 wl_13 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_14_0 vdd 0 0 wl_14 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell
xc_15_0 vdd 0 0 wl_15 blx_0 blxb_0 bly_0 blyb_0 vdd 0 lm_cell

* INITIAL STATES
* row 0 starts at 1; rows 1 to 15 hold 0, 1 and X in turn and must keep them
.ic v(xc_0_0.x)={vdd} v(xc_0_0.xb)=0 v(xc_0_0.y)=0 v(xc_0_0.yb)={vdd}
.ic v(xc_0_1.x)={vdd} v(xc_0_1.xb)=0 v(xc_0_1.y)=0 v(xc_0_1.yb)={vdd}
.ic v(xc_0_2.x)={vdd} v(xc_0_2.xb)=0 v(xc_0_2.y)=0 v(xc_0_2.yb)={vdd}
.ic v(xc_0_3.x)={vdd} v(xc_0_3.xb)=0 v(xc_0_3.y)=0 v(xc_0_3.yb)={vdd}
.ic v(xc_0_4.x)={vdd} v(xc_0_4.xb)=0 v(xc_0_4.y)=0 v(xc_0_4.yb)={vdd}
.ic v(xc_0_5.x)={vdd} v(xc_0_5.xb)=0 v(xc_0_5.y)=0 v(xc_0_5.yb)={vdd}
.ic v(xc_0_6.x)={vdd} v(xc_0_6.xb)=0 v(xc_0_6.y)=0 v(xc_0_6.yb)={vdd}
.ic v(xc_0_7.x)={vdd} v(xc_0_7.xb)=0 v(xc_0_7.y)=0 v(xc_0_7.yb)={vdd}
.ic v(xc_0_8.x)={vdd} v(xc_0_8.xb)=0 v(xc_0_8.y)=0 v(xc_0_8.yb)={vdd}
.ic v(xc_0_9.x)={vdd} v(xc_0_9.xb)=0 v(xc_0_9.y)=0 v(xc_0_9.yb)={vdd}
.ic v(xc_0_10.x)={vdd} v(xc_0_10.xb)=0 v(xc_0_10.y)=0 v(xc_0_10.yb)={vdd}
.ic v(xc_0_11.x)={vdd} v(xc_0_11.xb)=0 v(xc_0_11.y)=0 v(xc_0_11.yb)={vdd}
.ic v(xc_0_12.x)={vdd} v(xc_0_12.xb)=0 v(xc_0_12.y)=0 v(xc_0_12.yb)={vdd}
.ic v(xc_0_13.x)={vdd} v(xc_0_13.xb)=0 v(xc_0_13.y)=0 v(xc_0_13.yb)={vdd}
.ic v(xc_0_14.x)={vdd} v(xc_0_14.xb)=0 v(xc_0_14.y)=0 v(xc_0_14.yb)={vdd}
.ic v(xc_0_15.x)={vdd} v(xc_0_15.xb)=0 v(xc_0_15.y)=0 v(xc_0_15.yb)={vdd}
.ic v(xc_1_0.x)=0 v(xc_1_0.xb)={vdd} v(xc_1_0.y)={vdd} v(xc_1_0.yb)=0
.ic v(xc_2_0.x)={vdd} v(xc_2_0.xb)=0 v(xc_2_0.y)=0 v(xc_2_0.yb)={vdd}
.ic v(xc_3_0.x)=0 v(xc_3_0.xb)={vdd} v(xc_3_0.y)=0 v(xc_3_0.yb)={vdd}
.ic v(xc_4_0.x)=0 v(xc_4_0.xb)={vdd} v(xc_4_0.y)={vdd} v(xc_4_0.yb)=0
.ic v(xc_5_0.x)={vdd} v(xc_5_0.xb)=0 v(xc_5_0.y)=0 v(xc_5_0.yb)={vdd}
.ic v(xc_6_0.x)=0 v(xc_6_0.xb)={vdd} v(xc_6_0.y)=0 v(xc_6_0.yb)={vdd}
.ic v(xc_7_0.x)=0 v(xc_7_0.xb)={vdd} v(xc_7_0.y)={vdd} v(xc_7_0.yb)=0
.ic v(xc_8_0.x)={vdd} v(xc_8_0.xb)=0 v(xc_8_0.y)=0 v(xc_8_0.yb)={vdd}
.ic v(xc_9_0.x)=0 v(xc_9_0.xb)={vdd} v(xc_9_0.y)=0 v(xc_9_0.yb)={vdd}
.ic v(xc_10_0.x)=0 v(xc_10_0.xb)={vdd} v(xc_10_0.y)={vdd} v(xc_10_0.yb)=0
.ic v(xc_11_0.x)={vdd} v(xc_11_0.xb)=0 v(xc_11_0.y)=0 v(xc_11_0.yb)={vdd}
.ic v(xc_12_0.x)=0 v(xc_12_0.xb)={vdd} v(xc_12_0.y)=0 v(xc_12_0.yb)={vdd}
.ic v(xc_13_0.x)=0 v(xc_13_0.xb)={vdd} v(xc_13_0.y)={vdd} v(xc_13_0.yb)=0
.ic v(xc_14_0.x)={vdd} v(xc_14_0.xb)=0 v(xc_14_0.y)=0 v(xc_14_0.yb)={vdd}
.ic v(xc_15_0.x)=0 v(xc_15_0.xb)={vdd} v(xc_15_0.y)=0 v(xc_15_0.yb)={vdd}

.save v(blx_0) v(blxb_0) v(bly_0) v(blyb_0)
.save v(wl_0) v(clk) v(xc_0_0.x) v(xc_0_0.xb) v(xc_0_0.y) v(xc_0_0.yb)
.save v(xc_1_0.x) v(xc_1_0.y) v(xc_2_0.x) v(xc_2_0.y) v(xc_3_0.x) v(xc_3_0.y) v(xc_4_0.x) v(xc_4_0.y) v(xc_5_0.x) v(xc_5_0.y) v(xc_6_0.x) v(xc_6_0.y) v(xc_7_0.x) v(xc_7_0.y)
.save v(xc_8_0.x) v(xc_8_0.y) v(xc_9_0.x) v(xc_9_0.y) v(xc_10_0.x) v(xc_10_0.y) v(xc_11_0.x) v(xc_11_0.y) v(xc_12_0.x) v(xc_12_0.y) v(xc_13_0.x) v(xc_13_0.y) v(xc_14_0.x) v(xc_14_0.y) v(xc_15_0.x) v(xc_15_0.y)

.control
set num_threads=1
option klu
option method=gear
tran 10p 110n 0 20p

* EXPECTED STATES
* x and y after each write, and the previous state of the first
compose expect_x values 0 1 0 0 0 1 0
compose expect_y values 1 0 0 1 0 0 1
let last_x = 1
let last_y = 0
let half = supply / 2

* WRITES
* each state is read 9.5 ns after its wordline rose, just before the next one rises,
* once the next write's data has reached the bit lines
let write_errors = 0
let flip_errors = 0
* extremes start beyond any level that a read returns
let high_min = 10 * supply
let low_max = -10 * supply
let t_flip_max = 0
let k = 0
repeat 7
  let edge = k + 1
  let t_wl = -1e30
  meas tran t_wl when v(wl_0)=half rise=$&edge
  if t_wl lt -1e29
    echo wordline pulse $&edge missing
    quit 1
  end
  let t_read = t_wl + 9.5n
  let x_now = -1e30
  let xb_now = -1e30
  let y_now = -1e30
  let yb_now = -1e30
  meas tran x_now find v(xc_0_0.x) at=$&t_read
  meas tran xb_now find v(xc_0_0.xb) at=$&t_read
  meas tran y_now find v(xc_0_0.y) at=$&t_read
  meas tran yb_now find v(xc_0_0.yb) at=$&t_read
  if x_now lt -1e29 or xb_now lt -1e29 or y_now lt -1e29 or yb_now lt -1e29
    echo state read after write $&edge failed
    quit 1
  end
  let want_x = expect_x[k]
  let want_y = expect_y[k]
  let right = ((x_now gt half) eq want_x) * ((xb_now gt half) ne want_x)
  let right = right * ((y_now gt half) eq want_y) * ((yb_now gt half) ne want_y)
  let write_errors = write_errors + 1 - right

  * levels of the nodes that should be high and low
  let high = want_x * x_now + (1 - want_x) * xb_now
  let high2 = want_y * y_now + (1 - want_y) * yb_now
  let low = (1 - want_x) * x_now + want_x * xb_now
  let low2 = (1 - want_y) * y_now + want_y * yb_now
  let high_min = (high_min lt high) * high_min + (high_min ge high) * high
  let high_min = (high_min lt high2) * high_min + (high_min ge high2) * high2
  let low_max = (low_max gt low) * low_max + (low_max le low) * low
  let low_max = (low_max gt low2) * low_max + (low_max le low2) * low2

  * flip time of each bit that changes, from the wordline's rise to its node's half level
  if want_x ne last_x
    let t_x = -1e30
    meas tran t_x when v(xc_0_0.x)=half cross=1 td=$&t_wl
    if t_x lt -1e29 or t_x gt t_wl + 5n
      echo x did not flip on write $&edge
      let flip_errors = flip_errors + 1
    else
      let flip = t_x - t_wl
      let t_flip_max = (t_flip_max gt flip) * t_flip_max + (t_flip_max le flip) * flip
    end
  end
  if want_y ne last_y
    let t_y = -1e30
    meas tran t_y when v(xc_0_0.y)=half cross=1 td=$&t_wl
    if t_y lt -1e29 or t_y gt t_wl + 5n
      echo y did not flip on write $&edge
      let flip_errors = flip_errors + 1
    else
      let flip = t_y - t_wl
      let t_flip_max = (t_flip_max gt flip) * t_flip_max + (t_flip_max le flip) * flip
    end
  end
  let last_x = want_x
  let last_y = want_y
  let k = k + 1
end

* HOLD
* the cell under test keeps its last state with its levels, and rows 1 to 15 keep theirs
let last = length(time) - 1
let x_now = v(xc_0_0.x)[last]
let xb_now = v(xc_0_0.xb)[last]
let y_now = v(xc_0_0.y)[last]
let yb_now = v(xc_0_0.yb)[last]
let right = ((x_now gt half) eq last_x) * ((xb_now gt half) ne last_x)
let right = right * ((y_now gt half) eq last_y) * ((yb_now gt half) ne last_y)
let hold_errors = 1 - right
let high = last_x * x_now + (1 - last_x) * xb_now
let high2 = last_y * y_now + (1 - last_y) * yb_now
let low = (1 - last_x) * x_now + last_x * xb_now
let low2 = (1 - last_y) * y_now + last_y * yb_now
let high_min = (high_min lt high) * high_min + (high_min ge high) * high
let high_min = (high_min lt high2) * high_min + (high_min ge high2) * high2
let low_max = (low_max gt low) * low_max + (low_max le low) * low
let low_max = (low_max gt low2) * low_max + (low_max le low2) * low2
let hold_errors = hold_errors + ((v(xc_1_0.x)[last] gt half) ne 0) + ((v(xc_1_0.y)[last] gt half) ne 1)
let hold_errors = hold_errors + ((v(xc_2_0.x)[last] gt half) ne 1) + ((v(xc_2_0.y)[last] gt half) ne 0)
let hold_errors = hold_errors + ((v(xc_3_0.x)[last] gt half) ne 0) + ((v(xc_3_0.y)[last] gt half) ne 0)
let hold_errors = hold_errors + ((v(xc_4_0.x)[last] gt half) ne 0) + ((v(xc_4_0.y)[last] gt half) ne 1)
let hold_errors = hold_errors + ((v(xc_5_0.x)[last] gt half) ne 1) + ((v(xc_5_0.y)[last] gt half) ne 0)
let hold_errors = hold_errors + ((v(xc_6_0.x)[last] gt half) ne 0) + ((v(xc_6_0.y)[last] gt half) ne 0)
let hold_errors = hold_errors + ((v(xc_7_0.x)[last] gt half) ne 0) + ((v(xc_7_0.y)[last] gt half) ne 1)
let hold_errors = hold_errors + ((v(xc_8_0.x)[last] gt half) ne 1) + ((v(xc_8_0.y)[last] gt half) ne 0)
let hold_errors = hold_errors + ((v(xc_9_0.x)[last] gt half) ne 0) + ((v(xc_9_0.y)[last] gt half) ne 0)
let hold_errors = hold_errors + ((v(xc_10_0.x)[last] gt half) ne 0) + ((v(xc_10_0.y)[last] gt half) ne 1)
let hold_errors = hold_errors + ((v(xc_11_0.x)[last] gt half) ne 1) + ((v(xc_11_0.y)[last] gt half) ne 0)
let hold_errors = hold_errors + ((v(xc_12_0.x)[last] gt half) ne 0) + ((v(xc_12_0.y)[last] gt half) ne 0)
let hold_errors = hold_errors + ((v(xc_13_0.x)[last] gt half) ne 0) + ((v(xc_13_0.y)[last] gt half) ne 1)
let hold_errors = hold_errors + ((v(xc_14_0.x)[last] gt half) ne 1) + ((v(xc_14_0.y)[last] gt half) ne 0)
let hold_errors = hold_errors + ((v(xc_15_0.x)[last] gt half) ne 0) + ((v(xc_15_0.y)[last] gt half) ne 0)

* HOLD MARGIN
* from the wordline's fall through half to the first bit line of column 0 crossing half,
* after each of the seven wordline pulses, where the next write or the end of we moves
* the lines marked below (0 is x=0 y=1, 1 is x=1 y=0, X is x=y=0, and idle is all low)
compose moves_blx_0 values 1 1 0 0 1 1 0
compose moves_blxb_0 values 1 1 0 0 1 1 1
compose moves_bly_0 values 1 0 1 1 0 1 1
compose moves_blyb_0 values 1 0 1 1 0 1 0
let hold_margin = 1
let k = 0
repeat 7
  let edge = k + 1
  let t_close = -1e30
  meas tran t_close when v(wl_0)=half fall=$&edge
  if t_close lt -1e29
    echo wordline fall $&edge missing
    quit 1
  end
  let t_from = t_close - 0.3n
  let t_move = 1
  foreach line blx_0 blxb_0 bly_0 blyb_0
    let move_list = moves_$line
    let moving = move_list[k]
    if moving
      let t_line = -1e30
      meas tran t_line when v($line)=half cross=1 td=$&t_from
      if t_line lt -1e29 or t_line gt t_close + 1n
        echo $line did not move within 1 ns of wordline fall $&edge
        quit 1
      end
      let t_move = (t_move lt t_line) * t_move + (t_move ge t_line) * t_line
    end
  end
  let margin = t_move - t_close
  let hold_margin = (hold_margin lt margin) * hold_margin + (hold_margin ge margin) * margin
  let k = k + 1
end
let write_hold_margin_ns = hold_margin * 1e9
print write_hold_margin_ns

* FIGURES
let level_high_min_frac = high_min / supply
let level_low_max_mv = low_max * 1000
print write_errors hold_errors level_high_min_frac level_low_max_mv
if flip_errors gt 0
  echo $&flip_errors expected flips missing, so no flip time is printed
else
  let t_flip_ns = t_flip_max * 1e9
  print t_flip_ns
end
.endc
.end
