.subckt icomp vdd vss itri iref out

* REFERENCE
XMr iref iref vss vss sg13_lv_nmos w=7u l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ 196 um2 for 0.15 % sigma; 0.53 V at 6 uA, near the node's own level
XMc itri iref vss vss sg13_lv_nmos w=7u l=28u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ copy

* NODE REGULATION
* Push-pull followers hold the node while one current exceeds the other, so it starts each
* crossing from near the trip point of the gain stage.
XMfn vdd amp itri vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sources the deficit, up to 8 uA
XMfp vss amp itri vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sinks the surplus, up to 8 uA
XMip amp itri vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gain stage, trip near 0.55 V
XMin amp itri vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, about 4 uA at the trip point

* OUTPUT
XMo1p b amp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo1n b amp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo2p c b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2n c b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo3p out c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the next block and its wire
XMo3n out c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* Logic nodes carry 10 fF, a routed-wire estimate that also slows their edges,
* so the simulator's step control sees each flip coming instead of jumping across it.
Ccw_itri itri vss 3f
Ccw_amp amp vss 2f
Ccw_b b vss 10f
Ccw_c c vss 10f
.ends icomp
