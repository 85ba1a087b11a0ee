.subckt deadtime vdd vss en pwm drive_p_a drive_n_a gate_p_a gate_n_a drive_p_b drive_n_b gate_p_b gate_n_b

* COMPLEMENT
* Logic nodes below carry 10 fF, a routed-wire estimate that also slows their edges,
* so the simulator's step control sees each flip coming instead of jumping across it.
* The true side passes two inverters and the complement one, all three the same size, so only one small
* inverter's rise and fall mismatch is left in the differential output.
XMinp pwm_n pwm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small pwm pin load
XMinn pwm_n pwm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small pwm pin load
XMtp in_a pwm_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMcp
XMtn in_a pwm_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMcn
XMcp in_b pwm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMtp
XMcn in_b pwm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMtn
Ccw_pwm_n pwm_n vss 10f
Ccw_in_a in_a vss 10f
Ccw_in_b in_b vss 10f

* ENABLE BUFFER
XMe1p en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ squares up the slow en edge
XMe1n en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ squares up the slow en edge
XMe2p en_buf en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives four gate inputs
XMe2n en_buf en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives four gate inputs
Ccw_en_n en_n vss 10f
Ccw_en_buf en_buf vss 10f

* SIDE A LOW REQUEST
XMa1p off_a in_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand2, minimum
XMa2p off_a en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand2, minimum
XMa1n off_a in_a a1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, doubled
XMa2n a1 en_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, doubled
Ccw_off_a off_a vss 10f

* SIDE A P DRIVE
* drive_p_a falls (P on) only once the N gate has been seen low through the delay.
XMa3p drive_p_a in_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast P turn-off edge
XMa4p drive_p_a en_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast P turn-off on disable
XMa5p drive_p_a n_off_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nand3 leg
XMa3n drive_p_a in_a a2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ stack of three, tripled
XMa4n a2 en_buf a3 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ stack of three, tripled
XMa5n a3 n_off_a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ stack of three, tripled

* SIDE A N DRIVE
* drive_n_a falls (N on) only once the P gate has been seen high through the delay.
XMa6p drive_n_a off_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast N turn-off edge
XMa7p drive_n_a p_off_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nand2 leg
XMa6n drive_n_a off_a a4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, doubled
XMa7n a4 p_off_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, doubled

* SIDE A GATE SENSE
XRa_p gate_p_a sense_p_a vss rppd w=0.5u l=80u $ about 41 kohm, with the cap sets the dead time
XCa_p sense_p_a vss cap_cmim w=10u l=10u $ about 150 fF, RC about 6.4 ns
XMa8p p_off_an sense_p_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 puts the threshold near mid-rail
XMa8n p_off_an sense_p_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2:1 puts the threshold near mid-rail
XMa9p p_off_a p_off_an vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores polarity
XMa9n p_off_a p_off_an vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores polarity
XRa_n gate_n_a sense_n_a vss rppd w=0.5u l=80u $ same delay as the P sense
XCa_n sense_n_a vss cap_cmim w=10u l=10u $ same delay as the P sense
XMa10p n_off_a sense_n_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 puts the threshold near mid-rail
XMa10n n_off_a sense_n_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2:1 puts the threshold near mid-rail
Ccw_sense_p_a sense_p_a vss 2f
Ccw_sense_n_a sense_n_a vss 2f
Ccw_p_off_an p_off_an vss 10f
Ccw_p_off_a p_off_a vss 10f
Ccw_n_off_a n_off_a vss 10f

* SIDE B LOW REQUEST
XMb1p off_b in_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as side A
XMb2p off_b en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as side A
XMb1n off_b in_b b1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as side A
XMb2n b1 en_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as side A
Ccw_off_b off_b vss 10f

* SIDE B P DRIVE
XMb3p drive_p_b in_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as side A
XMb4p drive_p_b en_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as side A
XMb5p drive_p_b n_off_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as side A
XMb3n drive_p_b in_b b2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as side A
XMb4n b2 en_buf b3 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as side A
XMb5n b3 n_off_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as side A

* SIDE B N DRIVE
XMb6p drive_n_b off_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as side A
XMb7p drive_n_b p_off_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as side A
XMb6n drive_n_b off_b b4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as side A
XMb7n b4 p_off_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as side A

* SIDE B GATE SENSE
XRb_p gate_p_b sense_p_b vss rppd w=0.5u l=80u $ as side A
XCb_p sense_p_b vss cap_cmim w=10u l=10u $ as side A
XMb8p p_off_bn sense_p_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as side A
XMb8n p_off_bn sense_p_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as side A
XMb9p p_off_b p_off_bn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as side A
XMb9n p_off_b p_off_bn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as side A
XRb_n gate_n_b sense_n_b vss rppd w=0.5u l=80u $ as side A
XCb_n sense_n_b vss cap_cmim w=10u l=10u $ as side A
XMb10p n_off_b sense_n_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as side A
XMb10n n_off_b sense_n_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as side A
Ccw_sense_p_b sense_p_b vss 2f
Ccw_sense_n_b sense_n_b vss 2f
Ccw_p_off_bn p_off_bn vss 10f
Ccw_p_off_b p_off_b vss 10f
Ccw_n_off_b n_off_b vss 10f
.ends deadtime
