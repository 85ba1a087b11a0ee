.subckt trigen vdd vss en ib vbp vbpc itun vctrl itri_a itri_b itri_c

* ENABLE AND STEERING INVERTERS
XMpe enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, static
XMne enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static
XMpv vctrlb vctrl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, drives two switch gates
XMnv vctrlb vctrl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, drives two switch gates

* LOCAL BIAS
* ib lands on the diode that sets g1. Iref and the feeds of the two NMOS cascode diodes are
* cascoded copies of the bias unit on the bias block's PMOS rail. A local NMOS copy into a PMOS diode put the
* supply across an uncascoded drain and moved Iref, and with it the carrier, by 5.5 % a 0.1 V.
XM5 ib ib vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ moderate inversion, puts vs1 near 0.13 V
XMpr yr vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ Iref of the loop, one bias unit, 1 uA; a shorter copy drifted 20 % in carrier to fast_hot
XMprc d1 vbpc yr vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ cascode, d1 sits near 0.36 V
XMpn yn vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ feeds the NMOS cascode diode
XMpnc vbn vbpc yn vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ cascode
XMbn vbn vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ vbn about 0.5 V, loop drains near 0.25 V
XMpn2 yn2 vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ feeds the sink cascode diode
XMpn2c vbn2 vbpc yn2 vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ cascode
XMbn2 vbn2 vbn2 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn2 about 0.27 V, sink drains near 0.1 V

* The output cascodes get their own line with a bypass capacitor. Sharing the loop's line let the
* comparator nodes kick the loop bias each time a node jumped, which bent the ramp by several percent.
XMxo vco ib vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of ib
XMpco vco vco vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, so vco sits low enough for the output cascodes
XCco vco vdd cap_cmim w=12u l=12u

* TRANSLINEAR LOOP
* M1 and M2 share g1, M3 and M4 share vc, M1 and M4 sit on vs1, M2 and M3 on vs2. In weak inversion
* Ic = Iref * itun / Itri * (S2 * S4) / (S1 * S3) whatever the slope factor, and Itri follows exp(vc / n UT).
XM1c d1 vbn c1 vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long, keeps the M1 drain still as d1 moves
XM1 c1 ib vs1 vss sg13_lv_nmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ S = 400, IC 0.002 at 0.5 uA
XM6 vs1 d1 vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sinks Iref plus Itri so that M1 carries Iref
XM2 c2 ib vs2 vss sg13_lv_nmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ S = 100, IC 0.009 at the largest Ic
XM2c icd vbn c2 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, its drift partly cancels the M4 cascode
XM3 c3 vc vs2 vss sg13_lv_nmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ S = 240, IC 0.007 at 1.24 uA
XM3c itun vbn c3 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, drain-induced shift would bend the ramp
XM7 vs2 itun vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sinks itun plus Ic so that M3 carries itun
XM4 c4 vc vs1 vss sg13_lv_nmos w=700u l=0.5u ng=70 as=136p ad=133p ps=747.2u pd=726.6u $ S = 1400, IC 0.009 at 10 uA
XM4c x vbn c4 vss sg13_lv_nmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u $ weak inversion, smallest drain swing over the ramp

* CHARGE INVERSION
* Both copies of Ic run all the time and are steered, so no mirror restarts at a turning point.
XM8 icd icd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Ic diode, 0.1 to 0.7 uA
XM9 u icd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ charging copy
XM10 dn icd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ into the sink mirror

* The sink pair is cascoded with equal drains because vc sits only 0.2 to 0.3 V above vss. Without
* it the sink copy followed vc through its drain and the falling ramp bent by 8 %.
XM11c dn vbn2 d11 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, low drain
XM11 d11 dn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sink diode
XM12c w vbn2 d12 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as XM11c
XM12 d12 dn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ discharging copy
XMsa vc vctrl u vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ charge when vctrl low, long for low leakage at 70 C
XMsb vss vctrlb u vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dump, holds u near its charging level
XMsc vc vctrl w vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharge when vctrl high
XMsd vdd vctrlb w vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dump
XMpre vc enb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ preset, vc at vss gives Itri near zero

* CAPACITOR
* Eight equal units for a common-centroid array, sized from the simulated period at typical and code 16
* (222 kHz with 33.5 um units) for about 200 kHz once the comparators meet their 20 ns delay.
XC1 vc vss cap_cmim w=35u l=35u
XC2 vc vss cap_cmim w=35u l=35u
XC3 vc vss cap_cmim w=35u l=35u
XC4 vc vss cap_cmim w=35u l=35u
XC5 vc vss cap_cmim w=35u l=35u
XC6 vc vss cap_cmim w=35u l=35u
XC7 vc vss cap_cmim w=35u l=35u
XC8 vc vss cap_cmim w=35u l=35u

* OUTPUT MIRROR
* One diode at full current and three 1:1 copies. A 1:10 copy-up was not used because the slow diode
* node at 0.2 uA would bend the bottom of the ramp. Degeneration is 0.1 V at 10 uA. The Imax copy's
* error reaches the idle DC at about 13 mV a percent, so the devices are 80 um2 and the resistors 2 um
* wide (0.12 % against 0.57 % at 0.5 um).
XRd vdd sd vss rppd w=2u l=76.8u $ 10 kohm
XMpd yd x sd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 80 um2, pole at x near 1 MHz at 2 uA
XMpdc x vco yd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matches the output cascodes
XRoa vdd soa vss rppd w=2u l=76.8u $ 10 kohm
XMpoa yoa x soa vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ about 0.2 % at 6 uA with the degeneration
XMpoca itri_a vco yoa vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ cascode
XRob vdd sob vss rppd w=2u l=76.8u $ 10 kohm
XMpob yob x sob vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ as XMpoa
XMpocb itri_b vco yob vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ cascode
XRoc vdd soc vss rppd w=2u l=76.8u $ 10 kohm
XMpoc yoc x soc vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ as XMpoa
XMpocc itri_c vco yoc vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ cascode

.ends trigen
