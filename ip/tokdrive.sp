* tokdrive receiver driver, top level
.include bias.sp
.include trimdac.sp
.include trigen.sp
.include schmitt.sp
.include inblock.sp
.include hbridge.sp

.subckt tokdrive vdd vss en ibias inp inn ftrim4 ftrim3 ftrim2 ftrim1 ftrim0
+ otrim5 otrim4 otrim3 otrim2 otrim1 otrim0 outp outn
xblocks vdd vdd vdd vdd vdd vdd vdd vdd vss en ibias inp inn ftrim4 ftrim3 ftrim2 ftrim1 ftrim0
+ otrim5 otrim4 otrim3 otrim2 otrim1 otrim0 outp outn tokdrive_blocks
.ends tokdrive

* Each block keeps its own supply pin, so the idle bench can read the current of each
.subckt tokdrive_blocks vdd_bias vdd_ftrim vdd_otrim vdd_carrier vdd_schmitt vdd_input vdd_pwm
+ vdd_bridge vss en ibias inp inn ftrim4 ftrim3 ftrim2 ftrim1 ftrim0
+ otrim5 otrim4 otrim3 otrim2 otrim1 otrim0 outp outn

* BIAS AND TRIM
xbias vdd_bias vss en ibias vbp vbpc ib_tg ib_in itun imin imax irf iro bias
xdacf vdd_ftrim vss irf vss ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 itun itun trimdac
xdaco vdd_otrim vss iro otrim5 otrim0 otrim1 otrim2 otrim3 otrim4 osp osn trimdac

* CARRIER
xtrigen vdd_carrier vss en ib_tg vbp vbpc itun vctrl itri_a itri_b itri_c trigen
xschmitt vdd_schmitt vss en itri_a itri_b imin imax vctrl schmitt

* AUDIO PATH
xinblock vdd_input vss inp inn ib_in osp osn iaudio inblock
xpwm vdd_pwm vss itri_c iaudio pwm icomp

* BRIDGE
xhbridge vdd_bridge vss en pwm outp outn hbridge

* WIRE LOADS BETWEEN BLOCKS
Ccw_itun itun vss 5f
Ccw_imin imin vss 5f
Ccw_imax imax vss 5f
Ccw_iaudio iaudio vss 5f
Ccw_vctrl vctrl vss 5f
Ccw_pwm pwm vss 5f
Ccw_osp osp vss 3f
Ccw_osn osn vss 3f
.ends tokdrive_blocks
