* Reference reservoir beside the latch column
.subckt lm_vrefcap vref vss

* MIM, two 26 um squares, 2.03 pF at 1.5 fF/um2
* holds the kick of 17 latches firing on one edge (about 15 fC) under 10 mV
xc1 vref vss cap_cmim w=26u l=26u
xc2 vref vss cap_cmim w=26u l=26u
.ends lm_vrefcap
