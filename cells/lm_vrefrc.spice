* Local reference filter of one sense latch
.subckt lm_vrefrc vref vrl vss

* The tail step kicks the floating matchline down through the input gate. A 50 kohm, 38 fF
* copy of that impedance on the reference side makes the kick common mode, and vrl recovers
* with tau near 2 ns between searches. The capacitor is an NMOS gate in inversion and not a
* MIM, because a MIM follows the capacitor corner while the matchline follows the transistors,
* which moved every offset sample by -8 mV at ss with bcs passives and +11 mV at ff with wcs
* passives. Its length sets the balance of the two kicks, about 1.3 mV of systematic offset
* for each fF at typ, and was chosen for zero offset.
xrr vref vrl vss rhigh w=0.5u l=17u
xcr vss vrl vss vss sg13_lv_nmos w=2.0u l=1.53u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lm_vrefrc
