Model bench: the whole macro's first search on transistors, bounded step
.include ../../macro/latchmatch.spice
.param vref_frac=0.78

.include ../harness.inc
.include first_search_stim.inc

.save v(search) v(valid) v(vdd) i(vsense) v(xdut.go) v(xdut.rsl) v(xdut.rml) v(xdut.xsc.det) v(xdut.sclk)
.save v(xdut.vddv) v(xdut.done_16)

.control
set num_threads=1
option klu
option method=gear
* the search starts at 10 ns and every segment of its path ends before 14 ns
tran 5p 14n
rusage trantime
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata waves.txt v(search) v(valid) v(vdd) i(vsense) v(xdut.go) v(xdut.rsl) v(xdut.rml) v(xdut.xsc.det)
+ v(xdut.sclk) v(xdut.vddv) v(xdut.done_16)
.endc
.end
