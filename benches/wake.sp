Whole macro: reset, power-down with clk running, wake with a search pending
.include ../macro/latchmatch.spice
.param vdd=1.2
.param vref_frac=0.78

.include harness.inc
.include wake_stim.inc

* SAVED WAVES
.save v(clk) v(search) v(valid) v(ready) v(key_0) v(vdd) i(vsense) v(vref)
.save v(match_0) v(match_1) v(match_2) v(match_3) v(match_4) v(match_5) v(match_6) v(match_7)
.save v(match_8) v(match_9) v(match_10) v(match_11) v(match_12) v(match_13) v(match_14) v(match_15)
.save v(xdut.ml_0) v(xdut.ml_1) v(xdut.ml_2) v(xdut.ml_3) v(xdut.ml_4) v(xdut.ml_5) v(xdut.ml_6) v(xdut.ml_7)
.save v(xdut.ml_8) v(xdut.ml_9) v(xdut.ml_10) v(xdut.ml_11) v(xdut.ml_12) v(xdut.ml_13) v(xdut.ml_14) v(xdut.ml_15)
.save v(xdut.rml) v(xdut.rsl) v(xdut.sclk) v(xdut.go) v(xdut.vddv) v(xdut.xsc.det) v(xdut.park) v(xdut.wake_ok)
.save v(sleep) v(we) v(xdut.hdr_on) v(xdut.wl_8) v(xdut.wl_5) v(xdut.wl_9)

.control
set num_threads=1
option klu
* At the default reltol the macro run at sf_cold and the wake run at fast_hot stopped with
* 'timestep too small' at the supply node, after the stacked access devices and the larger latch.
option method=gear reltol=1e-4
tran 100p 300n
rusage trantime
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata waves.txt v(clk) v(search) v(valid) v(ready) v(key_0) v(vdd) i(vsense) v(vref)
+ v(match_0) v(match_1) v(match_2) v(match_3) v(match_4) v(match_5) v(match_6) v(match_7)
+ v(match_8) v(match_9) v(match_10) v(match_11) v(match_12) v(match_13) v(match_14) v(match_15)
+ v(xdut.ml_0) v(xdut.ml_1) v(xdut.ml_2) v(xdut.ml_3) v(xdut.ml_4) v(xdut.ml_5) v(xdut.ml_6) v(xdut.ml_7)
+ v(xdut.ml_8) v(xdut.ml_9) v(xdut.ml_10) v(xdut.ml_11) v(xdut.ml_12) v(xdut.ml_13) v(xdut.ml_14) v(xdut.ml_15)
+ v(xdut.rml) v(xdut.rsl) v(xdut.sclk) v(xdut.go) v(xdut.vddv) v(xdut.xsc.det) v(xdut.park) v(xdut.wake_ok)
+ v(sleep) v(we) v(xdut.hdr_on) v(xdut.wl_5) v(xdut.wl_9)
.include storage_probe.inc
.endc
.end
