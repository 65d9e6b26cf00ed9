* Reference reservoir beside the latch column
.subckt lm_vrefcap vref vss

* MIM, four 26 um squares, 4.06 pF at 1.5 fF/um2
* with two squares and 2 um latch tails the macro bench saw a 29 mV dip at fast_hot, against
* the 20 mV that the kick may take of the margin
xc1 vref vss cap_cmim w=26u l=26u
xc2 vref vss cap_cmim w=26u l=26u
xc3 vref vss cap_cmim w=26u l=26u
xc4 vref vss cap_cmim w=26u l=26u
.ends lm_vrefcap
