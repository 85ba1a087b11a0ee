* Bench world: zinc-air cell, PTAT bias, trim pins and receiver

* CELL
* The cell is vdd behind 5 ohm with 10 uF at the pins; vsup reads the pin current.
.param cell_ramp=0
vbat bat 0 {vdd}
rbat bat vddp 5
cbat vddp 0 10u
vsup vddp vdd 0
.if (cell_ramp > 0)

* POWER-UP FROM A DEAD CELL
* For tran ... uic. The cell starts charged and the pins rise from 0 V over cell_ramp, so they need not
* wait out the 50 us of rbat and cbat. The deck ramps vsup from vdd to 0 V over cell_ramp with
* alter @vsup[pwl], because the model's block runs copy the cell's lines and vsup must stay one line.
* The bias source, the code pins and the deck's audio inputs come up with the pins, and en must stay
* low (ton) until the ramp is over.
.ic v(vddp)={vdd}
bibias vdd ibias i = 1u*(temper+273.15)/298.15*min(time/cell_ramp, 1)
ribias vdd ibias 100meg
.else

* PTAT BIAS
* 1 uA at 25 C, with 100 Mohm across it
bibias bat ibias i = 1u*(temper+273.15)/298.15
ribias bat ibias 100meg
.endif

* TRIM PINS
* Levels through 1 kohm. fcode is straight binary, ocode is sign (32) plus magnitude. Each pin is a
* constant PWL source, so that the trim session can step it on a running part with alter.
.if (cell_ramp > 0)
vf4 sf4 0 pwl(0 0 {cell_ramp} {vdd*(floor(fcode/16)-2*floor(fcode/32))})
vf3 sf3 0 pwl(0 0 {cell_ramp} {vdd*(floor(fcode/8)-2*floor(fcode/16))})
vf2 sf2 0 pwl(0 0 {cell_ramp} {vdd*(floor(fcode/4)-2*floor(fcode/8))})
vf1 sf1 0 pwl(0 0 {cell_ramp} {vdd*(floor(fcode/2)-2*floor(fcode/4))})
vf0 sf0 0 pwl(0 0 {cell_ramp} {vdd*(fcode-2*floor(fcode/2))})
.else
vf4 sf4 0 pwl(0 {vdd*(floor(fcode/16)-2*floor(fcode/32))})
vf3 sf3 0 pwl(0 {vdd*(floor(fcode/8)-2*floor(fcode/16))})
vf2 sf2 0 pwl(0 {vdd*(floor(fcode/4)-2*floor(fcode/8))})
vf1 sf1 0 pwl(0 {vdd*(floor(fcode/2)-2*floor(fcode/4))})
vf0 sf0 0 pwl(0 {vdd*(fcode-2*floor(fcode/2))})
.endif
rf4 sf4 ftrim4 1k
rf3 sf3 ftrim3 1k
rf2 sf2 ftrim2 1k
rf1 sf1 ftrim1 1k
rf0 sf0 ftrim0 1k
.if (cell_ramp > 0)
vo5 so5 0 pwl(0 0 {cell_ramp} {vdd*(floor(ocode/32)-2*floor(ocode/64))})
vo4 so4 0 pwl(0 0 {cell_ramp} {vdd*(floor(ocode/16)-2*floor(ocode/32))})
vo3 so3 0 pwl(0 0 {cell_ramp} {vdd*(floor(ocode/8)-2*floor(ocode/16))})
vo2 so2 0 pwl(0 0 {cell_ramp} {vdd*(floor(ocode/4)-2*floor(ocode/8))})
vo1 so1 0 pwl(0 0 {cell_ramp} {vdd*(floor(ocode/2)-2*floor(ocode/4))})
vo0 so0 0 pwl(0 0 {cell_ramp} {vdd*(ocode-2*floor(ocode/2))})
.else
vo5 so5 0 pwl(0 {vdd*(floor(ocode/32)-2*floor(ocode/64))})
vo4 so4 0 pwl(0 {vdd*(floor(ocode/16)-2*floor(ocode/32))})
vo3 so3 0 pwl(0 {vdd*(floor(ocode/8)-2*floor(ocode/16))})
vo2 so2 0 pwl(0 {vdd*(floor(ocode/4)-2*floor(ocode/8))})
vo1 so1 0 pwl(0 {vdd*(floor(ocode/2)-2*floor(ocode/4))})
vo0 so0 0 pwl(0 {vdd*(ocode-2*floor(ocode/2))})
.endif
ro5 so5 otrim5 1k
ro4 so4 otrim4 1k
ro3 so3 otrim3 1k
ro2 so2 otrim2 1k
ro1 so1 otrim1 1k
ro0 so0 otrim0 1k

* ENABLE
* 10 ns edge through 1 kohm at ten
ven sen 0 pwl(0 0 {ton} 0 {ton+10n} {vdd} {toff} {vdd} {toff+10n} 0)
ren sen en 1k

* RECEIVER
* 1 mH and 31.4 ohm a side (Q of 40 at 200 kHz), 100 nF across 700 ohm
lfp outp fp 1m
rfp fp rxp 31.4
lfn outn fn 1m
rfn fn rxn 31.4
crx rxp rxn 100n
rrx rxp rxn 700
