Supply sense sign: a 1 kohm load on the pin that vsense feeds, wired as in the macro bench
vsup vdd_pin 0 1.2
rsup vdd_pin vdd_src 1
vsense vdd_src vdd 0
rload vdd 0 1k

.control
set num_threads=1
tran 10p 20n
rusage trantime
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(vdd) i(vsense)
let last = length(time) - 1
let st_0_0_x = v(vdd)[last]
let st_0_0_y = i(vsense)[last]
let st_0_1_x = v(vdd_pin)[last]
print st_0_0_x st_0_0_y > storage.txt
print st_0_1_x >> storage.txt
.endc
.end
