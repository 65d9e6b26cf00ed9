* Replica TCAM cell: the compare stacks and wiring of lm_cell with tied data gates
.subckt lm_rcell ml sl slb dx dy vss

* COMPARE STACKS
* same devices and junctions as lm_cell, so a replica row loads its matchline as a real row does
* dy and dx are tied by the array: vss at an X position, vdd only at the one miss device on rsl
xcy  ml  dy  ny  vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u
xcsl ny  sl  vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=0.38u
xcx  ml  dx  nx  vss sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u
xcsb nx  slb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=0.38u

* WIRE LOADS
* the bit storage is left out, since neither ml nor the search lines see it
* matchline shielded as in lm_cell
cml  ml   vss 1.25f
csl  sl   vss 0.6f
cslb slb  vss 0.6f
.ends lm_rcell
