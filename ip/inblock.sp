.subckt inblock_core vdd vss inp inn ib osp osn iaudio gpo gpi gno gni

* BIAS
* Stacked diodes: ib sits one cascode gate-source voltage above the units' diode ibm, so the imid
* cascode holds the imid units at the diode's own drain voltage whatever node a does.
XNib1 ibm ibm vss vss sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit, 0.5 uA, 160 um2; W/L 0.1 puts its Vgs near 0.33 V
XNib2 ibm ibm vss vss sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second unit
XNibc ib ib ibm vss sg13_lv_nmos w=8u l=2u ng=2 as=1.82p ad=1.36p ps=11.44u pd=8.68u $ cascode diode, 1 uA
XNbp vbp ibm vss vss sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.5 uA to the pmos bias line
XPbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pmos bias unit
XNbc vbc ibm vss vss sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.5 uA for the pmos cascode line
XPbc vbc vbc vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ W/L 0.1 leaves 0.13 to 0.27 V across the mirror mains
XPref vcn vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.25 uA
XNcb vcn vcn vref vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copies sit at the sink drain voltage, cascode density
XNref vref vref vss vss sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.25 to 0.34 V, above the 0.2 V floor of the trim pins
Ccw_ib ib vss 3f
Ccw_vbp vbp vss 5f
Ccw_vbc vbc vss 5f
Ccw_vcn vcn vss 4f
Ccw_vref vref vss 4f

* INPUT RESISTORS
XRp inp osp vss rppd w=1u l=446u $ 114.6 kohm, so the duty slope sits near 0.97 /V at typical and inside 0.75 to 1.25 at the crossings
XRn inn osn vss rppd w=1u l=446u

* P LEG
XPkp osp vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two units, 0.5 uA keep the sink on with 0.30 V at inp and vref at 0.34 V
XPkp2 osp vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPtp tp vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail 0.25 uA
XPap dp osp tp vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 64 um2 pair, 0.4 mV is 3 nA in the leg
XPrp gpo vref tp vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNlp1 dp dp vss vss sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 40 um2, W/L 0.1 so gpo can fall to 0.2 V at ff
XNlp2 gpo dp vss vss sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsp1 osp gpi vss vss sg13_lv_nmos w=8u l=30u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sink, saturated at 0.25 V and 6 uA
XMsp2 osp gpi vss vss sg13_lv_nmos w=8u l=30u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsp3 osp gpi vss vss sg13_lv_nmos w=8u l=30u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCcp gpi osp cap_cmim w=20u l=20u $ about 0.6 pF Miller across the sink, the mirror pole at dp left about 60 deg at ss
XMcp cp gpi vss vss sg13_lv_nmos w=8u l=30u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one third copy
XMkp bp vcn cp vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ holds the copy at the sink drain voltage
XPmb bp1 bp vdd vdd sg13_lv_pmos w=60u l=7.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ wide finger raises Vt and W/L 8 lowers Vdsat, so both devices fit at ff and 70 C
XPkb bp vbc bp1 vdd sg13_lv_pmos w=60u l=2u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ wider than XPka for a higher Vt, so the low-current diode side stays saturated
XPmc bc1 bp vdd vdd sg13_lv_pmos w=60u l=7.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ 1:1 into the sum node
XPkc a vbc bc1 vdd sg13_lv_pmos w=60u l=2u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u
Ccw_tp tp vss 3f
Ccw_dp dp vss 3f
Ccw_gpi gpi vss 5f
Ccw_cp cp vss 3f
Ccw_bp bp vss 4f

* N LEG
XPkn osn vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two units, as the P leg
XPkn2 osn vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPtn tn vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail 0.25 uA
XPan dn osn tn vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 64 um2 pair, 0.4 mV is 3 nA in the leg
XPrn gno vref tn vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNln1 dn dn vss vss sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the P leg
XNln2 gno dn vss vss sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsn1 osn gni vss vss sg13_lv_nmos w=8u l=30u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sink, saturated at 0.25 V and 6 uA
XMsn2 osn gni vss vss sg13_lv_nmos w=8u l=30u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsn3 osn gni vss vss sg13_lv_nmos w=8u l=30u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCcn gni osn cap_cmim w=20u l=20u $ as the P leg
XMcn cn gni vss vss sg13_lv_nmos w=8u l=30u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one third copy
XMkn a vcn cn vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ holds the copy at the sink drain voltage
Ccw_tn tn vss 3f
Ccw_dn dn vss 3f
Ccw_gni gni vss 5f
Ccw_cn cn vss 3f

* MIDSCALE
* Four units of 0.5 uA give 2 uA in the sum node and 6 uA at the pin. Node a follows the supply one
* for one, so the units sink through a cascode that holds their drains at the reference units' own
* voltage. Retune imid with the units' length against the reference units' 40 um.
XNm1 m ibm vss vss sg13_lv_nmos w=4u l=39.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ imid unit, 0.65 % above the reference units
XNm2 m ibm vss vss sg13_lv_nmos w=4u l=39.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNm3 m ibm vss vss sg13_lv_nmos w=4u l=39.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNm4 m ibm vss vss sg13_lv_nmos w=4u l=39.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNmc a ib m vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ twice XNibc for twice the current
Ccw_m m vss 3f
Ccw_ibm ibm vss 2f

* OUTPUT
XPma a1 a vdd vdd sg13_lv_pmos w=60u l=7.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ sum node diode, 0.7 to 3.3 uA
XPka a vbc a1 vdd sg13_lv_pmos w=36u l=2u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ narrower than XPkb, leaving more drop on the mains at 3.3 uA
XPmo1 o1 a vdd vdd sg13_lv_pmos w=60u l=7.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ output 3:1
XPko1 iaudio vbc o1 vdd sg13_lv_pmos w=36u l=2u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XPmo2 o2 a vdd vdd sg13_lv_pmos w=60u l=7.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u
XPko2 iaudio vbc o2 vdd sg13_lv_pmos w=36u l=2u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XPmo3 o3 a vdd vdd sg13_lv_pmos w=60u l=7.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u
XPko3 iaudio vbc o3 vdd sg13_lv_pmos w=36u l=2u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
Ccw_a a vss 5f
Ccw_iaudio iaudio vss 5f
.ends inblock_core

.subckt inblock vdd vss inp inn ib osp osn iaudio
Xcore vdd vss inp inn ib osp osn iaudio gp gp gn gn inblock_core
.ends inblock
