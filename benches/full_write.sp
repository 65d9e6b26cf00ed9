Whole macro: all 16 rows written through the write path over a scrambled array, then six searches
.include ../macro/latchmatch.spice
.param vdd=1.2
.param vref_frac=0.78

.include harness.inc
.include full_write_stim.inc

* SAVED WAVES
.save v(search) v(valid) v(ready) v(we) v(vdd) v(vref)
.save v(match_0) v(match_1) v(match_2) v(match_3) v(match_4) v(match_5) v(match_6) v(match_7)
.save v(match_8) v(match_9) v(match_10) v(match_11) v(match_12) v(match_13) v(match_14) v(match_15)
.save v(xdut.ml_0) v(xdut.ml_1) v(xdut.ml_2) v(xdut.ml_3) v(xdut.ml_4) v(xdut.ml_5) v(xdut.ml_6) v(xdut.ml_7)
.save v(xdut.ml_8) v(xdut.ml_9) v(xdut.ml_10) v(xdut.ml_11) v(xdut.ml_12) v(xdut.ml_13) v(xdut.ml_14) v(xdut.ml_15)
.save v(xdut.sclk) v(xdut.vddv)

.control
set num_threads=1
option klu
option method=gear
tran 100p 250n
rusage trantime
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata waves.txt v(search) v(valid) v(ready) v(we) v(vdd) v(vref)
+ v(match_0) v(match_1) v(match_2) v(match_3) v(match_4) v(match_5) v(match_6) v(match_7)
+ v(match_8) v(match_9) v(match_10) v(match_11) v(match_12) v(match_13) v(match_14) v(match_15)
+ v(xdut.ml_0) v(xdut.ml_1) v(xdut.ml_2) v(xdut.ml_3) v(xdut.ml_4) v(xdut.ml_5) v(xdut.ml_6) v(xdut.ml_7)
+ v(xdut.ml_8) v(xdut.ml_9) v(xdut.ml_10) v(xdut.ml_11) v(xdut.ml_12) v(xdut.ml_13) v(xdut.ml_14) v(xdut.ml_15)
+ v(xdut.sclk) v(xdut.vddv)
.include storage_probe.inc
.endc
.end
