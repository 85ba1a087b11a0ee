.subckt srlatch vdd vss en lo hi vctrl

* SET GATE
XMsp1 set_n hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand2, minimum
XMsp2 set_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand2, minimum
XMsn1 set_n hi s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, doubled
XMsn2 s1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, doubled

* CROSS-COUPLED PAIR
* The reset side is a nand3 with en, so en low holds the latch reset even while hi is high.
XMqp1 q set_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand2, minimum
XMqp2 q q_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand2, minimum
XMqn1 q set_n q1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, doubled
XMqn2 q1 q_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, doubled
XMrp1 q_n lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand3, minimum
XMrp2 q_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand3, minimum
XMrp3 q_n q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand3, minimum
XMrn1 q_n lo r1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stack of three, tripled
XMrn2 r1 en r2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stack of three, tripled
XMrn3 r2 q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stack of three, tripled

* OUTPUT BUFFER
XMb1p q_b q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the latch node light
XMb1n q_b q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps the latch node light
XMb2p vctrl q_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 fF of switch gates
XMb2n vctrl q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 fF of switch gates

* WIRE LOADS
* Logic nodes carry 10 fF, a routed-wire estimate that also slows their edges,
* so the simulator's step control sees each flip coming instead of jumping across it.
Ccw_set_n set_n vss 10f
Ccw_q q vss 10f
Ccw_q_n q_n vss 10f
Ccw_q_b q_b vss 10f
.ends srlatch
