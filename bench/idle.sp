* idle: quiescent power into the vdd pin at zero input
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

.tran 20n 170u 0 5n

.control
set num_threads=1
save v(outp) v(vdd) v(bat) i(vsup)
run

* POWER OVER 20 PERIODS AFTER START-UP
let half = 0.5*v(bat)[0]
meas tran start when v(outp)=$&half rise=1 td=40u
meas tran stop when v(outp)=$&half rise=21 td=40u
let power = v(vdd)*i(vsup)
meas tran supply avg power from=$&start to=$&stop
let supply_uw = supply*1e6
echo "supply_uw = $&supply_uw"

* batch mode would run the analysis again after this block
quit
.endc
.end
