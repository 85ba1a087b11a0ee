.subckt icomp vdd vss itri iref out

* REFERENCE PAIR
* The gate g is driven by a slow loop that holds the iref pin at the trip voltage of an inverter matched
* to the one on itri, so the copy sees its reference's own drain voltage at every level. The kit's long
* devices still move about 1 % per 0.1 V of drain voltage, which a diode next to a regulated node cannot avoid.
XMr iref g vss vss sg13_lv_nmos w=7u l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ 196 um2 for 0.15 % sigma
XMc itri g vss vss sg13_lv_nmos w=7u l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ copy

* REFERENCE NODE
XMrp ar iref vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ same as XMip
XMrn ar iref vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ same as XMin
XMrr ar vdd iref vss sg13_lv_nmos w=0.15u l=12u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ same as XMrf
XCfr ar iref cap_cmim w=1.63u l=1.63u $ same as XCf
XMgp g ar vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak, the pair's gates make the dominant pole
XMgn g ar vss vss sg13_lv_nmos w=0.15u l=12u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak

* COMPARISON NODE
* The inverter and XMrf make a transimpedance stage whose output amp sits at the trip voltage when no
* current flows. The followers take over beyond a few hundred nA, so amp never swings across a dead band.
XMip amp itri vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ about 1.4 uA at the trip point
XMin amp itri vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMrf amp vdd itri vss sg13_lv_nmos w=0.15u l=12u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 400 kohm
XCf amp itri cap_cmim w=1.63u l=1.63u $ 4 fF across XMrf, phase margin near the crossing
XMfn vdd amp itri vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sources the deficit, up to 8 uA; wide enough to hold the node at 1.1 V and 0 C
XMfp vss amp itri vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sinks the surplus, up to 8 uA

* DETECTOR
* amp is compared with ar, not with a fixed trip point. Whatever current the reference loop leaves in
* XMrr (gate leakage of the pair, finite gain) then appears identically in XMrf at the threshold and cancels.
XMda det amp dtail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb dd ar dtail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdt dtail iref vss vss sg13_lv_nmos w=0.7u l=2u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u $ tracks the inverter current, about 2.5 uA
XMdm dd dd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ puts the balanced level of det at the XMbp trip point
XMdo det dd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT
XMbp b det vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbn b det vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMop out b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the next block and its wire
XMon out b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* Logic nodes carry 10 fF, a routed-wire estimate that also slows their edges,
* so the simulator's step control sees each flip coming instead of jumping across it.
Ccw_itri itri vss 3f
Ccw_iref iref vss 3f
Ccw_amp amp vss 2f
Ccw_ar ar vss 2f
Ccw_g g vss 3f
Ccw_dtail dtail vss 1f
Ccw_dd dd vss 1f
Ccw_det det vss 2f
Ccw_b b vss 10f
.ends icomp
