* power: receiver power and efficiency at 1 kHz, 0.4 mW
.include ../ip/tokdrive.sp
.include world.sp
.include dut.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.1 fcode=16 ocode=0 ton=2u toff=1
.param tone=0 phase=0 slope=1 ipreset=0 vpreset=0
.param pilot=0.41 pilot_phase=-3.97 $ a typical first tone, also set in the control section
.param pilot_start={pilot*sin(pilot_phase*3.14159265358979/180)}
.param pilot_end={pilot*sin((pilot_phase+10.08)*3.14159265358979/180)}

* INPUT
* slope=1: the first 28 us of a nominal tone (pilot volts peak, pilot_phase degrees at 0 s), which
* is a straight line to 0.02 %, then +0.35 V differential until 43 us, then -0.35 V. slope=0: a 1 kHz
* tone of tone volts peak, whose phase puts a rising zero crossing of the receiver at 20 us. The DC
* points sit at 0.87 of the tone's peak, where a two-point slope equals the fundamental gain of a
* sine under a cubic bend.
vinp sp tp pwl(0 {0.6+slope*pilot_start/2} 28u {0.6+slope*pilot_end/2} 29u {0.6+slope*0.175}
+ 43u {0.6+slope*0.175} 44u {0.6-slope*0.175})
vinn sn tn pwl(0 {0.6-slope*pilot_start/2} 28u {0.6-slope*pilot_end/2} 29u {0.6-slope*0.175}
+ 43u {0.6-slope*0.175} 44u {0.6+slope*0.175})
vtonep tp 0 sin(0 {tone/2} 1k 0 0 {phase})
vtonen tn 0 sin(0 {-tone/2} 1k 0 0 {phase})
rinp sp inp 1k
rinn sn inn 1k

* FILTER PRESET
* The operating point holds both pins and the receiver, so the filter starts with vpreset across
* the receiver and ipreset in both inductors. The bridge is still disabled then, and the pins are
* released at 0 s.
.ic v(rxp)={vpreset/2} v(rxn)={-vpreset/2}
.ic v(outp)={vpreset/2+31.4*ipreset} v(outn)={-vpreset/2-31.4*ipreset}

.control
set num_threads=1
save v(outp) v(xdut.xblocks.pwm) v(outn) v(rxp) v(rxn) v(vdd) v(bat) i(vsup) i(lfp) i(lfn)

* START-UP KICK
* The carrier's first periods after en drive the filter off its path (1.7 mA and 0.34 V at
* fast_hot), and the ring that follows decays over about 44 us. The DC run starts from rest with the
* input of a nominal tone, and its state over the first settled period, less the filter's own
* response to that input, is taken out of the tone's preset below. The filter is linear and the
* start-up edges do not move with its state, but they do move with the input: the same carrier
* kicked by a zero input left a 21 mV ring in the tone at typical.
tran 20n 58u 0 5n
if time[length(time)-1] < 57.9u
  echo "power: the DC run stopped early"
  quit
end
* Periods are counted on the PWM node, because in the dead time the filter's current can lift
* an output past any level and back, which would count one edge twice.
let half = 0.5*v(bat)[0]
let filter = i(lfp)
let receiver = v(rxp,rxn)
meas tran kick_start when v(xdut.xblocks.pwm)=$&half rise=1 td=16u
meas tran kick_stop when v(xdut.xblocks.pwm)=$&half rise=2 td=16u
meas tran kick_current avg filter from=$&kick_start to=$&kick_stop
meas tran kick_voltage avg receiver from=$&kick_start to=$&kick_stop
let kick_time = (kick_start + kick_stop)/2

* TWO-POINT DC SLOPE
* Read as the bridge voltage alone, the slope came out 3 to 4 % low, because the filter's current
* drops part of the drive across the bridge's loss. It is read as the outputs' drive (each output's
* duty times the pin supply), with the loss fitted as a series resistance from the drive, the
* bridge voltage and the filter current over the same period. One period a point is enough, since
* the duty settles within a period and the ring moves the bridge voltage, not the duty.
let bridge = v(outp) - v(outn)
let drive = v(vdd)*((v(outp) gt half) - (v(outn) gt half))
meas tran pos_start when v(xdut.xblocks.pwm)=$&half rise=1 td=30.5u
meas tran pos_stop when v(xdut.xblocks.pwm)=$&half rise=2 td=30.5u
meas tran drive_pos avg drive from=$&pos_start to=$&pos_stop
meas tran bridge_pos avg bridge from=$&pos_start to=$&pos_stop
meas tran current_pos avg filter from=$&pos_start to=$&pos_stop
meas tran neg_start when v(xdut.xblocks.pwm)=$&half rise=1 td=45.5u
meas tran neg_stop when v(xdut.xblocks.pwm)=$&half rise=2 td=45.5u
meas tran drive_neg avg drive from=$&neg_start to=$&neg_stop
meas tran bridge_neg avg bridge from=$&neg_start to=$&neg_stop
meas tran current_neg avg filter from=$&neg_start to=$&neg_stop
let loss = ((drive_pos - bridge_pos) - (drive_neg - bridge_neg))/(current_pos - current_neg)
let simulated = time[length(time)-1]
set simulated = "$&simulated"

* FILTER AT 1 KHZ
* 2 x (1 mH, 31.4 ohm) and the fitted loss into 700 ohm with 100 nF, driven by the outputs' drive
let w = 2*pi*1e3
let series = 62.8 + loss
let real = 700 + series - w*w*2e-3*700*100e-9
let imaginary = w*(2e-3 + series*700*100e-9)
let from_drive = 700/sqrt(real^2 + imaginary^2)
let lag = atan(imaginary/real)
let gain = (drive_pos - drive_neg)*from_drive/0.7
set slope_gain = "$&gain"
set bridge_ohm = "$&loss"
set series = "$&series"

* TONE PRESET
* The receiver's steady state at the tone's phase at 0 s, for a receiver amplitude of 0.4 mW (the
* inductor current leads the receiver by beta), less the start-up kick carried back from the kick
* time to 0 s through the filter's own response, exp(-A t) for the state (current, voltage).
let target = sqrt(2*700*400e-6)
let admittance = sqrt(1/700^2 + (w*100e-9)^2)
let beta = atan(w*700*100e-9)
let before = w*20e-6
let phase = (lag - before)*180/pi
let pilot = gain*0.41
let pilot_start = -3.97*pi/180 - lag
let pilot_kick = pilot_start + w*kick_time
let kick_current = kick_current - pilot*admittance*sin(pilot_kick + beta)
let kick_voltage = kick_voltage - pilot*sin(pilot_kick)
let m11 = kick_time*series/2e-3
let m12 = kick_time/2e-3
let m21 = -kick_time/100e-9
let m22 = kick_time/(700*100e-9)
let mean = (m11 + m22)/2
let turn = sqrt(m11*m22 - m12*m21 - mean^2)
let back_ii = exp(mean)*(cos(turn) + sin(turn)/turn*(m11 - mean))
let back_iv = exp(mean)*sin(turn)/turn*m12
let back_vi = exp(mean)*sin(turn)/turn*m21
let back_vv = exp(mean)*(cos(turn) + sin(turn)/turn*(m22 - mean))
let vpreset = target*sin(-before) - pilot*sin(pilot_start) - back_vi*kick_current - back_vv*kick_voltage
let ipreset = admittance*(target*sin(beta - before) - pilot*sin(pilot_start + beta)) - back_ii*kick_current - back_iv*kick_voltage
set phase = "$&phase"
set vpreset = "$&vpreset"
set ipreset = "$&ipreset"
let amplitude = target/gain
set amplitude = "$&amplitude"
set first_amplitude = "$&amplitude"
set tone_runs = 0

* TONES
* Power is read over the quarter period from the receiver's zero crossing at 20 us to its peak at
* 270 us. A quarter averages the square of a sine exactly only from a zero crossing or a peak, and
* the receiver lags the filter model by a fraction of a degree (0.3 degrees at typical, which alone
* moved the reading by 0.7 %), so its phase is fitted over the window and each part of the power is
* scaled to its period average. The supply power also holds parts in other phases, which are taken
* out: the energy stored in the filter, which rises from near zero to its peak across the window,
* and the excess of the series losses, which follow the square of the inductor current, leading
* the receiver by beta. A second tone runs only when the first lands more than 1.5 % from 0.4 mW,
* which keeps the figure 0.5 % inside the 392 to 408 uW of its row.
repeat 2
  set tone_amplitude = $amplitude
  alterparam slope=0
  alterparam tone=$amplitude
  alterparam phase=$phase
  alterparam vpreset=$vpreset
  alterparam ipreset=$ipreset
  reset
  tran 20n 270.2u 0 5n
  if time[length(time)-1] < 270.1u
    echo "power: a tone stopped early"
    quit
  end
  let receiver = v(rxp,rxn)
  let rx = receiver*receiver/700
  let supply = v(vdd)*i(vsup)
  let stored = 0.5e-3*(i(lfp)^2 + i(lfn)^2) + 0.5*100e-9*receiver^2
  let angle = 2*pi*1e3*(time - 20e-6)
  let in_phase = receiver*sin(angle)
  let quadrature = receiver*cos(angle)
  meas tran rx_window avg rx from=20u to=270u
  meas tran supply_window avg supply from=20u to=270u
  meas tran stored_start find stored at=20u
  meas tran stored_stop find stored at=270u
  meas tran sine_mean avg in_phase from=20u to=270u
  meas tran cosine_mean avg quadrature from=20u to=270u

  let sine_part = (sine_mean/2 - cosine_mean/pi)/(1/4 - 1/pi^2)
  let cosine_part = (cosine_mean/2 - sine_mean/pi)/(1/4 - 1/pi^2)
  let phase_error = atan(cosine_part/sine_part)
  let error_deg = phase_error*180/pi
  set error_deg = "$&error_deg"

  let w = 2*pi*1e3
  let beta = atan(w*700*100e-9)
  let rx_power = rx_window/(1 + 2*sin(2*phase_error)/pi)
  let current_square = 2*700*rx_power*(1/700^2 + (w*100e-9)^2)
  let series_excess = $series*current_square*sin(2*(beta + phase_error))/pi
  let stored_rise = (stored_stop - stored_start)/250e-6
  let supply_power = supply_window - stored_rise - series_excess - (rx_window - rx_power)
  let simulated = $simulated + time[length(time)-1]
  set simulated = "$&simulated"
  let runs = $tone_runs + 1
  set tone_runs = "$&runs"
  if runs eq 1
    let first_uw = rx_power*1e6
    set first_uw = "$&first_uw"
  end
  let miss = abs(rx_power/400e-6 - 1)
  if miss <= 0.015
    break
  end
  let amplitude = $amplitude*sqrt(400e-6/rx_power)
  set amplitude = "$&amplitude"
end

let receiver_uw = rx_power*1e6
let supply_uw = supply_power*1e6
let efficiency_pct = 100*rx_power/supply_power
echo "slope_gain = $slope_gain"
echo "bridge_ohm = $bridge_ohm"
echo "first_amplitude = $first_amplitude"
echo "first_uw = $first_uw"
echo "tone_amplitude = $tone_amplitude"
echo "tone_runs = $tone_runs"
echo "phase_error_deg = $error_deg"
echo "receiver_uw = $&receiver_uw"
echo "supply_uw = $&supply_uw"
echo "efficiency_pct = $&efficiency_pct"
let simulated_us = $simulated*1e6
echo "simulated_us = $&simulated_us"
quit
.endc
.end
