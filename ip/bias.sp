* PTAT bias mirrors with enable gating
.subckt bias vdd vss en ibias vbp vbpc ib_tg ib_in itun0 imin imax irf iro

* ENABLE
XMpi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter, static
XMni enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, static
XMnoff ibias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes the 1 uA and grounds the cascode gates while disabled
XMpoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lifts the PMOS rail while disabled
XMpoffc vbpc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lifts the cascode rail while disabled

* NMOS REFERENCE
* Stacked diodes, so every NMOS copy sits at the diode's own drain voltage. The unit is four 1 um
* fingers at L = 4 um (IC about 1.3 at 1 uA, 16 um2); cascodes are the same fingers at L = 1 um.
XMnin xn xn vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ input diode, 1 uA PTAT
XMninc ibias ibias xn vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ cascode diode, sets the cascode gate
XMnp ynp xn vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 1 uA into the PMOS reference
XMnpc vbp ibias ynp vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ cascode
XMnb ynb xn vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 1 uA into the PMOS cascode bias diode
XMnbc vbpc ibias ynb vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ cascode
XMnrf yrf xn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger of four, 0.25 uA = 16 carrier-trim units
XMnrfc irf ibias yrf vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode

* OFFSET-TRIM REFERENCE
* A second one-in-four step, because a longer channel does not scale the current by its length here
XMnqd vq vq vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ diode of four fingers, fed 0.25 uA
XMnro yro vq vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger of four, 62.5 nA = 16 offset-trim units
XMnroc iro ibias yro vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode

* PMOS REFERENCE
* Unit is four 4 um fingers at L = 8 um (IC about 2.5 at 1 uA, 128 um2), so every output is a finger
* count. The area holds the imid, Imin and Imax copies to about 0.3 %, because 1 % in imid alone moves
* the idle DC by about 16 mV. Each branch carries a cascode of the same finger count, so the output pin
* voltage does not move the copy.
XMpc vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 times weaker than the unit, sets the cascode gate about 0.25 V below vbp
XMpref xref vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ reference, 1 uA
XMprefc vbp vbpc xref vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ reference cascode
XMptg xtg vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 1 uA to the triangle generator
XMptgc ib_tg vbpc xtg vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ cascode
XMpin xin vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 1 uA to the input block
XMpinc ib_in vbpc xin vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ cascode
XMptun xtun vbp vdd vdd sg13_lv_pmos w=12u l=8u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ 0.75 uA fixed part of itun, code 16 adds 0.25 uA
XMptunc itun0 vbpc xtun vdd sg13_lv_pmos w=3u l=1u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u $ cascode
XMpq xq vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.25 uA into the offset-trim step
XMpqc vq vbpc xq vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode
XMpmin xmin vbp vdd vdd sg13_lv_pmos w=32u l=8u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 2 uA Imin reference
XMpminc imin vbpc xmin vdd sg13_lv_pmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ cascode
XMpmax xmax vbp vdd vdd sg13_lv_pmos w=160u l=8u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u $ 10 uA Imax reference
XMpmaxc imax vbpc xmax vdd sg13_lv_pmos w=40u l=1u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u $ cascode

* WIRE LOADS
Ccw_vbp vbp vss 10f
Ccw_vbpc vbpc vss 10f
Ccw_ibias ibias vss 5f
Ccw_xn xn vss 5f
Ccw_enb enb vss 1f
.ends bias
