* transfer: duty slope of the whole driver from DC inputs
.include ../ip/tokdrive.sp
.include world.sp
.include dut.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 fcode=16 ocode=0 ton=2u toff=1

* INPUT STEPS
* -0.25 V, then +0.25 V differential about 0.6 V. Each step holds its settling time and 6.2
* periods of 130 kHz, so that 5 whole periods are read inside it at carrier code 8 on a slow
* mismatch sample at slow_cold as well (150 kHz was too short there). No reading is taken at zero
* input: the slope is the chord between the two steps, and the carrier is the same at any DC input.
vinp sp 0 pwl(0 0.475 64u 0.475 65u 0.725)
vinn sn 0 pwl(0 0.725 64u 0.725 65u 0.475)
rinp sp inp 1k
rinn sn inn 1k

.tran 20n 119u 0 5n

.control
set num_threads=1
save v(outp) v(xdut.xblocks.pwm) v(bat)
run

* DUTY OVER 5 PERIODS
* Each step is read from the first bridge edge after its own settling time
let half = 0.5*v(bat)[0]
* Periods are counted on the PWM node, because in the dead time the filter's current can lift
* an output past any level and back, which would count one edge twice.
let duty = v(outp) gt half
meas tran start1 when v(xdut.xblocks.pwm)=$&half rise=1 td=16u
meas tran stop1 when v(xdut.xblocks.pwm)=$&half rise=6 td=16u
meas tran duty_neg avg duty from=$&start1 to=$&stop1
meas tran start2 when v(xdut.xblocks.pwm)=$&half rise=1 td=71u
meas tran stop2 when v(xdut.xblocks.pwm)=$&half rise=6 td=71u
meas tran duty_pos avg duty from=$&start2 to=$&stop2
let duty_slope = (duty_pos - duty_neg)/0.5
let carrier_khz = 5/(stop2 - start2)/1000
echo "duty_slope = $&duty_slope"
echo "carrier_khz = $&carrier_khz"

let simulated_us = time[length(time)-1]*1e6
echo "simulated_us = $&simulated_us"

* batch mode would run the analysis again after this block
quit
.endc
.end
