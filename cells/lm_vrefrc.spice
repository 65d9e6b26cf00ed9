* Local reference filter of one sense latch
.subckt lm_vrefrc vref vrl vss

* The tail step kicks the floating matchline down through the input gate. A 50 kohm, 40 fF
* copy of that impedance on the reference side makes the kick common mode; vrl recovers
* with tau near 2 ns between searches. The MIM size sets the balance of the two kicks, about
* 1.9 mV of systematic offset for each um2 at typ, and was chosen for zero offset.
xrr vref vrl vss rhigh w=0.5u l=17u
xcr vrl vss cap_cmim w=5.0u l=5.0u
.ends lm_vrefrc
