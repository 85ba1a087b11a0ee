* references: the audio path's midscale against the triangle's Imin and Imax over the supply range
.include ../ip/bias.sp
.include ../ip/inblock.sp
.include ../ip/icomp.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
bibias vdd ibias i = 1u*(temper+273.15)/298.15
ribias vdd ibias 100meg
ren vdd en 1k

* DUT
xbias vdd 0 en ibias vbp vbpc ib_tg ib_in itun0 imin imax irf iro bias
xinblock vdd 0 inp inn ib_in osp osn iaudio inblock
vinp sp 0 0.6
vinn sn 0 0.6
rinp sp inp 1k
rinn sn inn 1k

* LOADS
* Each reference ends in the comparator that reads it, which holds its pin at its own trip voltage.
* The comparators' triangle inputs sit at midscale.
vaudio iaudio iaudio_pin 0
vmin imin imin_pin 0
vmax imax imax_pin 0
xpwm vdd 0 tri_pwm iaudio_pin pwm icomp
xlow vdd 0 tri_low imin_pin low icomp
xhigh vdd 0 tri_high imax_pin high icomp
itri_pwm vdd tri_pwm 6u
itri_low vdd tri_low 6u
itri_high vdd tri_high 6u
XNtg ib_tg ib_tg 0 0 sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNtun itun0 itun0 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPrf irf irf vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPro iro iro vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
dc vsup 1.1 1.3 0.1

* MIDSCALE AGAINST THE TRIANGLE
* The triangle's time midpoint follows Imin + Imax, so their ratio to iaudio at zero input sets the
* idle duty. 0.1 % of the ratio is about 1.6 mV across the receiver.
let ratio = i(vaudio)/(i(vmin) + i(vmax))
let iaudio_supply_pct = 100*(ratio[2]/ratio[0] - 1)
let references_supply_pct = 100*((i(vmin)[2] + i(vmax)[2])/(i(vmin)[0] + i(vmax)[0]) - 1)
let iaudio_ua = 1e6*i(vaudio)[1]
let midscale_ratio = ratio[1]
echo "iaudio_supply_pct = $&iaudio_supply_pct"
echo "references_supply_pct = $&references_supply_pct"
echo "iaudio_ua = $&iaudio_ua"
echo "midscale_ratio = $&midscale_ratio"
quit
.endc
.end
