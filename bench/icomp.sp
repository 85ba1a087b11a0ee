* icomp: crossing delays of the current comparator for a 3.2 uA/us ramp at 2, 6 and 10 uA references
.include ../ip/icomp.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* SUPPLY
vsup vdd 0 {vdd}

* REFERENCES
* Bench current sources with 100 Mohm across them, as the bias mirrors would be
iref2 vdd ref2 2u
iref6 vdd ref6 6u
iref10 vdd ref10 10u
rref2 vdd ref2 100meg
rref6 vdd ref6 100meg
rref10 vdd ref10 100meg

* TRIANGLE
* 1 to 11 uA and back at 3.2 uA/us, so every reference is crossed once each way. The 20 fF
* stands for the drain of the generator's output cascode.
.param tstart=1u tramp=3.125u
itri2 vdd tri2 pwl(0 1u {tstart} 1u {tstart+tramp} 11u {tstart+2*tramp} 1u)
itri6 vdd tri6 pwl(0 1u {tstart} 1u {tstart+tramp} 11u {tstart+2*tramp} 1u)
itri10 vdd tri10 pwl(0 1u {tstart} 1u {tstart+tramp} 11u {tstart+2*tramp} 1u)
cgen2 tri2 0 20f
cgen6 tri6 0 20f
cgen10 tri10 0 20f

* COMPARATORS
* The 6 uA cell takes its supply through vsup6, which reads its current
vsup6 vdd vdd6 0
xcomp2 vdd 0 tri2 ref2 out2 icomp
xcomp6 vdd6 0 tri6 ref6 out6 icomp
xcomp10 vdd 0 tri10 ref10 out10 icomp

* LOADS
* A minimum inverter and 5 fF of wire on each output, as at the dead-time input
.subckt load vdd vss in
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw in vss 5f
.ends load
xload2 vdd 0 out2 load
xload6 vdd 0 out6 load
xload10 vdd 0 out10 load

.control
set num_threads=1
save v(vdd) v(out2) v(out6) v(out10) i(vsup6)
tran 0.2n 7.5u

* CROSSING TIMES
* The ramp crosses level L (uA) at tstart + tramp*(L-1)/10 going up and mirrored about the peak going down.
let half = 0.5*v(vdd)[0]
let up2 = 1u + 3.125u*0.1
let up6 = 1u + 3.125u*0.5
let up10 = 1u + 3.125u*0.9
let dn2 = 1u + 3.125u*1.9
let dn6 = 1u + 3.125u*1.5
let dn10 = 1u + 3.125u*1.1
meas tran rise2 when v(out2)=$&half rise=1 td=0.9u
meas tran rise6 when v(out6)=$&half rise=1 td=0.9u
meas tran rise10 when v(out10)=$&half rise=1 td=0.9u
meas tran fall2 when v(out2)=$&half fall=1 td=0.9u
meas tran fall6 when v(out6)=$&half fall=1 td=0.9u
meas tran fall10 when v(out10)=$&half fall=1 td=0.9u

* DELAYS
let d_up_2_ns = (rise2 - up2)*1e9
let d_up_6_ns = (rise6 - up6)*1e9
let d_up_10_ns = (rise10 - up10)*1e9
let d_dn_2_ns = (fall2 - dn2)*1e9
let d_dn_6_ns = (fall6 - dn6)*1e9
let d_dn_10_ns = (fall10 - dn10)*1e9
let up_match_ns = d_up_10_ns - d_up_6_ns
let dn_match_ns = d_dn_2_ns - d_dn_6_ns
echo "d_up_2_ns = $&d_up_2_ns"
echo "d_up_6_ns = $&d_up_6_ns"
echo "d_up_10_ns = $&d_up_10_ns"
echo "d_dn_2_ns = $&d_dn_2_ns"
echo "d_dn_6_ns = $&d_dn_6_ns"
echo "d_dn_10_ns = $&d_dn_10_ns"
echo "up_match_ns = $&up_match_ns"
echo "dn_match_ns = $&dn_match_ns"

* SUPPLY CURRENT
* Average over one whole ramp period at the 6 uA reference
meas tran isup6 avg i(vsup6) from=1u to=7.25u
let supply_ua = isup6*1e6
echo "supply_ua = $&supply_ua"

* JUDGED FIGURES
* Every delay under one name, and both level matches under another
echo "delay_ns = $&d_up_2_ns"
echo "delay_ns = $&d_up_6_ns"
echo "delay_ns = $&d_up_10_ns"
echo "delay_ns = $&d_dn_2_ns"
echo "delay_ns = $&d_dn_6_ns"
echo "delay_ns = $&d_dn_10_ns"
echo "match_ns = $&up_match_ns"
echo "match_ns = $&dn_match_ns"
* batch mode would run the analysis again after this block
quit
.endc
.end
