* trigen: carrier, ramp straightness and turning points of the triangle generator in its loop
.include ../ip/bias.sp
.include ../ip/trigen.sp
.include ../ip/schmitt.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 fcode=16

* CELL
vbat bat 0 {vdd}
rbat bat vdd 5
cbat vdd 0 10u

* PTAT BIAS AND TRIM CURRENT
* The trim DAC is replaced by its output current, 15.625 nA a code on top of itun0
bibias bat ibias i = 1u*(temper+273.15)/298.15
ribias bat ibias 100meg
bitrim bat itun i = {fcode*15.625n}*(temper+273.15)/298.15
ritrim bat itun 100meg

* ENABLE
ven sen 0 pwl(0 0 2u 0 2.01u {vdd})
ren sen en 1k

* DUT AND ITS NEIGHBOURS
xbias vdd 0 en ibias vbp vbpc ib_tg ib_in itun imin imax irf iro bias
xtrigen vdd 0 en ib_tg vbp vbpc itun vctrl itri_a itri_b itri_c trigen
xschmitt vdd 0 en itri_a itri_b imin imax vctrl schmitt
vitri itri_c itri_pwm 0
bimid bat imid i = 6u*(temper+273.15)/298.15
rimid bat imid 100meg
xpwm vdd 0 itri_pwm imid pwm icomp
cpwm pwm 0 5f

.tran 10n 85u 0 2n

.control
set num_threads=1
save v(vctrl) i(vitri)
run

* CARRIER
* Ten whole periods between the second and twelfth rising edges of vctrl
meas tran t_first when v(vctrl)=0.6 rise=2
meas tran t_last when v(vctrl)=0.6 rise=12
let trigen_khz = 10/(t_last - t_first)/1e3
print trigen_khz

* TURNING POINTS
meas tran i_lo min i(vitri) from=$&t_first to=$&t_last
meas tran i_hi max i(vitri) from=$&t_first to=$&t_last
let itri_lo_ua = i_lo*1e6
let itri_hi_ua = i_hi*1e6
print itri_lo_ua
print itri_hi_ua

* RAMP LEVELS
* Slopes are read over the first and last eighths of the swing, between 1/16 and 3/16 of it
* from each turning point, so that they follow the turning points wherever the corner puts them
let span = i_hi - i_lo
let l_lo1 = i_lo + 0.0625*span
let l_lo2 = i_lo + 0.1875*span
let l_hi1 = i_lo + 0.8125*span
let l_hi2 = i_lo + 0.9375*span

* RISING RAMP
* vctrl falls at the start of a rising ramp and rises at its end
meas tran t_up when v(vctrl)=0.6 fall=8
meas tran t_top when v(vctrl)=0.6 rise=1 td=$&t_up
meas tran r25 when i(vitri)=$&l_lo1 rise=1 td=$&t_up
meas tran r35 when i(vitri)=$&l_lo2 rise=1 td=$&t_up
meas tran r85 when i(vitri)=$&l_hi1 rise=1 td=$&t_up
meas tran r95 when i(vitri)=$&l_hi2 rise=1 td=$&t_up
let slope_ratio = (r35 - r25)/(r95 - r85)
print slope_ratio
let t_mid = (t_up + t_top)/2
meas tran itri_mid find i(vitri) at=$&t_mid
let itri_mid_ua = itri_mid*1e6
print itri_mid_ua

* FALLING RAMP
meas tran f95 when i(vitri)=$&l_hi2 fall=1 td=$&t_top
meas tran f85 when i(vitri)=$&l_hi1 fall=1 td=$&t_top
meas tran f35 when i(vitri)=$&l_lo2 fall=1 td=$&t_top
meas tran f25 when i(vitri)=$&l_lo1 fall=1 td=$&t_top
let slope_ratio = (f25 - f35)/(f85 - f95)
print slope_ratio
* batch mode would run the analysis again after this block
quit
.endc
.end
