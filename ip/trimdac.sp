.subckt trimdac vdd vss iref s b0 b1 b2 b3 b4 outa outb

* REFERENCE
XPr iref iref vdd vdd sg13_lv_pmos w=32u l=8u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ 16 units of 2 um / 8 um; one 16-finger device carries the mismatch of their sum
Ccw_iref iref vss 10f

* CODE INVERTERS
XPib0 b0n b0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel cuts leakage
XNib0 b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPib1 b1n b1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNib1 b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPib2 b2n b2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNib2 b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPib3 b3n b3 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNib3 b3n b3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPib4 b4n b4 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNib4 b4n b4 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPis sn s vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNis sn s vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BINARY LEGS
XPu0 m0 iref vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 16 um2 for 1.7 % match in weak inversion, DNL 0.35 LSB at 3 sigma and 0 C
XPs0 c b0n m0 vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pmos switch, pA leakage when off
XPd0 vss b0 m0 vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dump while off, so no leg is left floating
Ccw_m0 m0 vss 2f
XPu1 m1 iref vdd vdd sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two units
XPs1 c b1n m1 vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPd1 vss b1 m1 vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Ccw_m1 m1 vss 2f
XPu2 m2 iref vdd vdd sg13_lv_pmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ four units
XPs2 c b2n m2 vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPd2 vss b2 m2 vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Ccw_m2 m2 vss 2f
XPu3 m3 iref vdd vdd sg13_lv_pmos w=16u l=8u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ eight units
XPs3 c b3n m3 vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPd3 vss b3 m3 vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Ccw_m3 m3 vss 2f
XPu4 m4 iref vdd vdd sg13_lv_pmos w=32u l=8u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ sixteen units
XPs4 c b4n m4 vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPd4 vss b4 m4 vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Ccw_m4 m4 vss 2f
Ccw_c c vss 4f

* SIGN
XPsa outa s c vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ on for s low
XPsb outb sn c vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ on for s high
.ends trimdac
