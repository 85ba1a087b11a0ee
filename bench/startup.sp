* startup: enable to correct PWM, then en falling during a 0.4 mW tone
.include ../ip/tokdrive.sp
.include world.sp
.include dut.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 fcode=16 ocode=0 ton=5u toff=140u

* TONE
* Zero input until 60 us, then 1 kHz at the amplitude that gives about 0.4 mW at a slope of 1 /V
.param tone={0.748/(2*vdd*0.9177)}
vinp sp 0 sin(0.6 {tone/2} 1k 60u)
vinn sn 0 sin(0.6 {-tone/2} 1k 60u)
rinp sp inp 1k
rinn sn inn 1k

.tran 20n 240u 0 5n

.control
set num_threads=1
save v(outp) v(outn) v(rxp) v(rxn) v(vdd)
run

* DISABLED STATE
* The DC that the stopped bridge leaves across the receiver is its differential average through
* the filter's DC divider. The receiver itself still rings down from the tone (44 us envelope),
* which no 20 us window averages out, so its peak is printed apart.
let bridge = v(outp) - v(outn)
let rx = v(rxp) - v(rxn)
meas tran disabled_bridge avg bridge from=220u to=240u
meas tran ring_max max rx from=220u to=240u
meas tran ring_min min rx from=220u to=240u
meas tran outp_high max v(outp) from=145u to=240u
meas tran outn_high max v(outn) from=145u to=240u
let disabled_dc_mv = disabled_bridge*1000*700/762.8
let ring_mv = 500*(ring_max - ring_min)
let disabled_out_mv = 500*(outp_high + outn_high + abs(outp_high - outn_high))
echo "disabled_dc_mv = $&disabled_dc_mv"
echo "disabled_out_mv = $&disabled_out_mv"
echo "ring_mv = $&ring_mv"

set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp) v(vdd)
let simulated_us = time[length(time)-1]*1e6
echo "simulated_us = $&simulated_us"

* batch mode would run the analysis again after this block
quit
.endc
.end
