Whole macro: power-down and wake with a pending search whose fall is set by search_fall_ns
.include ../macro/latchmatch.spice
.param vdd=1.2
.param vref_frac=0.78
.param search_fall_ns=140.0

.include harness.inc
.include wake_sweep_stim.inc

* SAVED WAVES
.save v(clk) v(sleep) v(search) v(valid) v(ready) v(vdd) v(vref)
.save v(match_0) v(match_1) v(match_2) v(match_3) v(match_4) v(match_5) v(match_6) v(match_7)
.save v(match_8) v(match_9) v(match_10) v(match_11) v(match_12) v(match_13) v(match_14) v(match_15)
.save v(xdut.ml_0) v(xdut.ml_1) v(xdut.ml_2) v(xdut.ml_3) v(xdut.ml_4) v(xdut.ml_5) v(xdut.ml_6) v(xdut.ml_7)
.save v(xdut.ml_8) v(xdut.ml_9) v(xdut.ml_10) v(xdut.ml_11) v(xdut.ml_12) v(xdut.ml_13) v(xdut.ml_14) v(xdut.ml_15)
.save v(xdut.sclk) v(xdut.go) v(xdut.vddv) v(xdut.wake_ok) v(xdut.park)

.control
set num_threads=1
option klu
option method=gear
tran 100p 170n
rusage trantime
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata waves.txt v(clk) v(sleep) v(search) v(valid) v(ready) v(vdd) v(vref)
+ v(match_0) v(match_1) v(match_2) v(match_3) v(match_4) v(match_5) v(match_6) v(match_7)
+ v(match_8) v(match_9) v(match_10) v(match_11) v(match_12) v(match_13) v(match_14) v(match_15)
+ v(xdut.ml_0) v(xdut.ml_1) v(xdut.ml_2) v(xdut.ml_3) v(xdut.ml_4) v(xdut.ml_5) v(xdut.ml_6) v(xdut.ml_7)
+ v(xdut.ml_8) v(xdut.ml_9) v(xdut.ml_10) v(xdut.ml_11) v(xdut.ml_12) v(xdut.ml_13) v(xdut.ml_14) v(xdut.ml_15)
+ v(xdut.sclk) v(xdut.go) v(xdut.vddv) v(xdut.wake_ok) v(xdut.park)
.include storage_probe.inc
.endc
.end
