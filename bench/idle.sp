* idle: quiescent power into the vdd pin at zero input, and the supply current of each block
.include ../ip/tokdrive.sp
.include world.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 fcode=16 ocode=0 ton=2u toff=1

vinp sp 0 0.6
vinn sn 0 0.6
rinp sp inp 1k
rinn sn inn 1k

* DUT WITH A SUPPLY PIN FOR EACH BLOCK
vbias vdd vdd_bias 0
vftrim vdd vdd_ftrim 0
votrim vdd vdd_otrim 0
vcarrier vdd vdd_carrier 0
vschmitt vdd vdd_schmitt 0
vinput vdd vdd_input 0
vpwm vdd vdd_pwm 0
vbridge vdd vdd_bridge 0
xdut vdd_bias vdd_ftrim vdd_otrim vdd_carrier vdd_schmitt vdd_input vdd_pwm vdd_bridge 0
+ en ibias inp inn ftrim4 ftrim3 ftrim2 ftrim1 ftrim0
+ otrim5 otrim4 otrim3 otrim2 otrim1 otrim0 outp outn tokdrive_blocks

.tran 20n 170u 0 5n

.control
set num_threads=1
save v(outp) v(xdut.pwm) v(vdd) v(bat) i(vsup) i(vinp) i(vinn) i(vbias) i(vftrim) i(votrim) i(vcarrier) i(vschmitt) i(vinput) i(vpwm) i(vbridge)
run

* POWER OVER 20 PERIODS AFTER START-UP
* Periods are counted on the PWM node, because in the dead time the filter's current can lift
* an output past any level and back, which would count one edge twice.
let half = 0.5*v(bat)[0]
meas tran start when v(xdut.pwm)=$&half rise=1 td=40u
meas tran stop when v(xdut.pwm)=$&half rise=21 td=40u
let power = v(vdd)*i(vsup)
meas tran supply avg power from=$&start to=$&stop
let supply_uw = supply*1e6
echo "supply_uw = $&supply_uw"

* IDLE DUTY
* The high side swings rail to rail, so its average over the supply is the duty
meas tran high avg v(outp) from=$&start to=$&stop
meas tran rail avg v(vdd) from=$&start to=$&stop
let idle_duty = high/rail
echo "idle_duty = $&idle_duty"

* INPUT CURRENT
* The audio source drives the common mode into the input resistors. The stage before draws it from
* the same cell, so it is printed with the power that the system sees.
let source = -(i(vinp) + i(vinn))
meas tran source_current avg source from=$&start to=$&stop
let source_ua = source_current*1e6
echo "source_ua = $&source_ua"
let system_uw = supply_uw + rail*source_ua
echo "system_uw = $&system_uw"

* CURRENT OF EACH BLOCK
foreach block bias ftrim otrim carrier schmitt input pwm bridge
  meas tran current avg i(v$block) from=$&start to=$&stop
  let block_ua = current*1e6
  echo "{$block}_ua = $&block_ua"
end

let simulated_us = time[length(time)-1]*1e6
echo "simulated_us = $&simulated_us"

* batch mode would run the analysis again after this block
quit
.endc
.end
