* power: receiver power and efficiency at 1 kHz, 0.4 mW
.include ../ip/tokdrive.sp
.include world.sp
.include dut.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.1 fcode=16 ocode=0 ton=2u toff=1
.param tone=0 slope=1

* INPUT
* slope=1: +0.35 V differential, then -0.35 V from 54 us. slope=0: a 1 kHz tone of tone volts peak
* from 25 us, once the PWM has settled. The DC points sit at 0.87 of the tone's peak, where a
* two-point slope equals the fundamental gain of a sine under a cubic bend.
vinp sp tp pwl(0 {0.6+slope*0.175} 54u {0.6+slope*0.175} 55u {0.6-slope*0.175})
vinn sn tn pwl(0 {0.6-slope*0.175} 54u {0.6-slope*0.175} 55u {0.6+slope*0.175})
vtonep tp 0 sin(0 {tone/2} 1k 25u)
vtonen tn 0 sin(0 {-tone/2} 1k 25u)
rinp sp inp 1k
rinn sn inn 1k

.control
set num_threads=1
save v(outp) v(xdut.xblocks.pwm) v(outn) v(rxp) v(rxn) v(vdd) v(bat) i(vsup) i(lfp)

* TWO-POINT DC SLOPE
* The filter still rings from the start and the step, and its current passes through the bridge's
* loss. Read as the bridge voltage alone, the slope came out 3 to 4 % low, because the ring current
* drops part of the drive across that loss. Read as the outputs' drive (each output's duty times
* the pin supply), with the loss fitted as a series resistance from the drive, the bridge voltage
* and the filter current over the same periods, it put the first tone at 395.9 and 401.2 uW at
* typical and slow_cold (-1.0 and +0.3 %); the same DC readings at fast_hot predict +2.6 %.
tran 20n 100u 0 5n
if time[length(time)-1] < 99.9u
  echo "power: the DC run stopped early"
  quit
end
* Periods are counted on the PWM node, because in the dead time the filter's current can lift
* an output past any level and back, which would count one edge twice.
let half = 0.5*v(bat)[0]
let bridge = v(outp) - v(outn)
let drive = v(vdd)*((v(outp) gt half) - (v(outn) gt half))
let filter = i(lfp)
meas tran pos_start when v(xdut.xblocks.pwm)=$&half rise=1 td=16u
meas tran pos_stop when v(xdut.xblocks.pwm)=$&half rise=6 td=16u
meas tran drive_pos avg drive from=$&pos_start to=$&pos_stop
meas tran bridge_pos avg bridge from=$&pos_start to=$&pos_stop
meas tran current_pos avg filter from=$&pos_start to=$&pos_stop
meas tran neg_start when v(xdut.xblocks.pwm)=$&half rise=1 td=62u
meas tran neg_stop when v(xdut.xblocks.pwm)=$&half rise=6 td=62u
meas tran drive_neg avg drive from=$&neg_start to=$&neg_stop
meas tran bridge_neg avg bridge from=$&neg_start to=$&neg_stop
meas tran current_neg avg filter from=$&neg_start to=$&neg_stop
let loss = ((drive_pos - bridge_pos) - (drive_neg - bridge_neg))/(current_pos - current_neg)
let simulated = time[length(time)-1]
set simulated = "$&simulated"

* FILTER GAIN AT 1 KHZ
* 2 x (1 mH, 31.4 ohm) and the fitted loss into 700 ohm with 100 nF, driven by the outputs' drive
let w = 2*pi*1e3
let series = 62.8 + loss
let from_drive = 700/sqrt((700 + series - w*w*2e-3*700*100e-9)^2 + (w*(2e-3 + series*700*100e-9))^2)
let gain = (drive_pos - drive_neg)*from_drive/0.7
set slope_gain = "$&gain"
set bridge_ohm = "$&loss"

* FIRST TONE
* Power is read over half a 1 kHz period, which averages a sine's square exactly. The filter's
* start transient from rest moves that average by less than 0.1 %, so reading starts with the tone.
* Vectors belong to the plot that made them, so values kept across runs are shell variables.
let target = sqrt(2*700*400e-6)
let amplitude = target/gain
set amplitude = "$&amplitude"
set first_amplitude = "$&amplitude"
alterparam slope=0
alterparam tone=$amplitude
reset
tran 20n 525u 0 5n
if time[length(time)-1] < 524.9u
  echo "power: the first tone stopped early"
  quit
end
let rx = v(rxp,rxn)*v(rxp,rxn)/700
let supply = v(vdd)*i(vsup)
meas tran rx_power avg rx from=25u to=525u
meas tran supply_power avg supply from=25u to=525u
let first_uw = rx_power*1e6
let simulated = $simulated + time[length(time)-1]
set simulated = "$&simulated"
set first_uw = "$&first_uw"
set tone_runs = 1

* CORRECTED TONE
* Only when the first tone lands more than 1.5 % from 0.4 mW, which keeps the figure 0.5 % inside
* the 392 to 408 uW of the row that judges it
let miss = abs(rx_power/400e-6 - 1)
if miss > 0.015
  let amplitude = $amplitude*sqrt(400e-6/rx_power)
  set amplitude = "$&amplitude"
  alterparam tone=$amplitude
  reset
  tran 20n 525u 0 5n
  if time[length(time)-1] < 524.9u
    echo "power: the corrected tone stopped early"
    quit
  end
  let rx = v(rxp,rxn)*v(rxp,rxn)/700
  let supply = v(vdd)*i(vsup)
  meas tran rx_power avg rx from=25u to=525u
  meas tran supply_power avg supply from=25u to=525u
  let simulated = $simulated + time[length(time)-1]
  set simulated = "$&simulated"
  set tone_runs = 2
end

let receiver_uw = rx_power*1e6
let efficiency_pct = 100*rx_power/supply_power
echo "slope_gain = $slope_gain"
echo "bridge_ohm = $bridge_ohm"
echo "first_amplitude = $first_amplitude"
echo "first_uw = $first_uw"
echo "tone_amplitude = $amplitude"
echo "tone_runs = $tone_runs"
echo "receiver_uw = $&receiver_uw"
echo "efficiency_pct = $&efficiency_pct"
let simulated_us = $simulated*1e6
echo "simulated_us = $&simulated_us"
quit
.endc
.end
