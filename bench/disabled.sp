* disabled: operating point of the whole driver with en low, over the trim code space
.include ../ip/tokdrive.sp
.include world.sp
.include dut.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 fcode=16 ocode=0 ton=1 toff=2

vinp sp 0 0.6
vinn sn 0 0.6
rinp sp inp 1k
rinn sn inn 1k

.control
set num_threads=1

* CODE POINTS
* ocode is the pin word, sign (32) plus magnitude. The points are the middle, both ends of each code,
* the corners of the code space, both sides of each major carry, and the two codes whose operating
* point first failed in the trim session at ff, 25 C and 1.2 V. tokdrive/opcheck.py expects this list
* in this order.
compose fcodes values 16  0 31 16 16  0  0 31 31 15 16 16 16 16 12 24
compose ocodes values  0  0  0 63 31 63 31 63 31  0 15 16 47 48 34 40

* OPERATING POINTS
* The marker follows each op, so whatever ngspice notes about a point comes before its marker. Every
* op makes a plot of its own and let writes into the current plot, so the loop returns to const first.
let point = 0
while point < length(fcodes)
  setplot const
  let fcode = fcodes[point]
  let ocode = ocodes[point]
  alterparam fcode = $&fcode
  alterparam ocode = $&ocode
  reset
  op
  echo "disabled op point fcode $&fcode ocode $&ocode"
  setplot const
  let point = point + 1
end

* batch mode would run the analysis again after this block
quit
.endc
.end
