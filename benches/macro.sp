Whole macro: writes through the write path, preloaded entries, searches at 100 MHz
.include ../macro/latchmatch.spice
.param vdd=1.2
.param vref_frac=0.78

.include harness.inc
.include macro_stim.inc

* SAVED WAVES
.save v(clk) v(search) v(valid) v(ready) v(key_0) v(vdd) i(vsense) v(vref)
.save v(match_0) v(match_1) v(match_2) v(match_3) v(match_4) v(match_5) v(match_6) v(match_7)
.save v(match_8) v(match_9) v(match_10) v(match_11) v(match_12) v(match_13) v(match_14) v(match_15)
.save v(xdut.ml_0) v(xdut.ml_1) v(xdut.ml_2) v(xdut.ml_3) v(xdut.ml_4) v(xdut.ml_5) v(xdut.ml_6) v(xdut.ml_7)
.save v(xdut.ml_8) v(xdut.ml_9) v(xdut.ml_10) v(xdut.ml_11) v(xdut.ml_12) v(xdut.ml_13) v(xdut.ml_14) v(xdut.ml_15)
.save v(xdut.rml) v(xdut.rsl) v(xdut.sclk) v(xdut.go) v(xdut.vddv) v(xdut.xsc.det) v(xdut.park) v(xdut.wake_ok)
.save v(xdut.vrl_0) v(xdut.vrl_1) v(xdut.vrl_2) v(xdut.vrl_3) v(xdut.vrl_4) v(xdut.vrl_5) v(xdut.vrl_6) v(xdut.vrl_7)
.save v(xdut.vrl_8) v(xdut.vrl_9) v(xdut.vrl_10) v(xdut.vrl_11) v(xdut.vrl_12) v(xdut.vrl_13) v(xdut.vrl_14) v(xdut.vrl_15)
.save v(xdut.vrl_16) v(xdut.done_0) v(xdut.done_1) v(xdut.done_2) v(xdut.done_3) v(xdut.done_4) v(xdut.done_5) v(xdut.done_6)
.save v(xdut.done_7) v(xdut.done_8) v(xdut.done_9) v(xdut.done_10) v(xdut.done_11) v(xdut.done_12) v(xdut.done_13) v(xdut.done_14)
.save v(xdut.done_15) v(xdut.done_16)

.control
set num_threads=1
option klu
* At the default reltol the macro run at sf_cold and the wake run at fast_hot stopped with
* 'timestep too small' at the supply node, after the stacked access devices and the larger latch.
option method=gear reltol=1e-4
tran 100p 160n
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
+ v(xdut.vrl_0) v(xdut.vrl_1) v(xdut.vrl_2) v(xdut.vrl_3) v(xdut.vrl_4) v(xdut.vrl_5) v(xdut.vrl_6) v(xdut.vrl_7)
+ v(xdut.vrl_8) v(xdut.vrl_9) v(xdut.vrl_10) v(xdut.vrl_11) v(xdut.vrl_12) v(xdut.vrl_13) v(xdut.vrl_14) v(xdut.vrl_15)
+ v(xdut.vrl_16) v(xdut.done_0) v(xdut.done_1) v(xdut.done_2) v(xdut.done_3) v(xdut.done_4) v(xdut.done_5) v(xdut.done_6)
+ v(xdut.done_7) v(xdut.done_8) v(xdut.done_9) v(xdut.done_10) v(xdut.done_11) v(xdut.done_12) v(xdut.done_13) v(xdut.done_14)
+ v(xdut.done_15) v(xdut.done_16)
.include storage_probe.inc
.endc
.end
