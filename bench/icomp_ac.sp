* icomp_ac: transimpedance of the regulated comparison node, from the follower states through the crossing
.include ../ip/icomp.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* SUPPLY
vsup vdd 0 {vdd}

* CASES
* One comparator a case, held at a DC imbalance, with 1 A of AC current into itri. The 20 fF stands
* for the generator's output cascode and 100 Mohm for the source resistance, as in the delay bench.
.subckt case vdd vss node ir=6u it=6u
iref vdd ref {ir}
rref vdd ref 100meg
itri vdd node dc {it} ac 1
rtri vdd node 100meg
cgen node vss 20f
x vdd vss node ref out icomp
XMp o2 out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn o2 out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw out vss 5f
.ends case
x1 vdd 0 n1 case ir=6u it=2u
x2 vdd 0 n2 case ir=6u it=5u
x3 vdd 0 n3 case ir=6u it=5.9u
x4 vdd 0 n4 case ir=6u it=5.98u
x5 vdd 0 n5 case ir=6u it=6.02u
x6 vdd 0 n6 case ir=6u it=6.1u
x7 vdd 0 n7 case ir=6u it=7u
x8 vdd 0 n8 case ir=6u it=10u
x9 vdd 0 n9 case ir=10u it=2u
x10 vdd 0 n10 case ir=2u it=10u

.control
set num_threads=1
ac dec 40 1meg 100g

* PEAKING
* The node impedance tends to 1/(j w Cn) at high frequency. |Z| w Cn peaks at M, and a second-order
* loop with pole quality Q gives M = Q/sqrt(1 - 1/(4 Q^2)), so Q is solved from M. Values of M near 1
* mean no peaking. peak_ratio is the largest |Z| over its value at 1 MHz.
let w = 2*pi*frequency
let last = length(frequency) - 1
let z = mag(v(n1))
let zw = z*w
let m = vecmax(zw)*(1/zw[last])
let q = sqrt((m^2 + sqrt(abs(m^4 - m^2)))/2)
let ratio = vecmax(z)/z[0]
echo "case iref=6u itri=2u: peak_m = $&m"
echo "loop_q = $&q"
echo "peak_ratio = $&ratio"
let z = mag(v(n2))
let zw = z*w
let m = vecmax(zw)*(1/zw[last])
let q = sqrt((m^2 + sqrt(abs(m^4 - m^2)))/2)
let ratio = vecmax(z)/z[0]
echo "case iref=6u itri=5u: peak_m = $&m"
echo "loop_q = $&q"
echo "peak_ratio = $&ratio"
let z = mag(v(n3))
let zw = z*w
let m = vecmax(zw)*(1/zw[last])
let q = sqrt((m^2 + sqrt(abs(m^4 - m^2)))/2)
let ratio = vecmax(z)/z[0]
echo "case iref=6u itri=5.9u: peak_m = $&m"
echo "loop_q = $&q"
echo "peak_ratio = $&ratio"
let z = mag(v(n4))
let zw = z*w
let m = vecmax(zw)*(1/zw[last])
let q = sqrt((m^2 + sqrt(abs(m^4 - m^2)))/2)
let ratio = vecmax(z)/z[0]
echo "case iref=6u itri=5.98u: peak_m = $&m"
echo "loop_q = $&q"
echo "peak_ratio = $&ratio"
let z = mag(v(n5))
let zw = z*w
let m = vecmax(zw)*(1/zw[last])
let q = sqrt((m^2 + sqrt(abs(m^4 - m^2)))/2)
let ratio = vecmax(z)/z[0]
echo "case iref=6u itri=6.02u: peak_m = $&m"
echo "loop_q = $&q"
echo "peak_ratio = $&ratio"
let z = mag(v(n6))
let zw = z*w
let m = vecmax(zw)*(1/zw[last])
let q = sqrt((m^2 + sqrt(abs(m^4 - m^2)))/2)
let ratio = vecmax(z)/z[0]
echo "case iref=6u itri=6.1u: peak_m = $&m"
echo "loop_q = $&q"
echo "peak_ratio = $&ratio"
let z = mag(v(n7))
let zw = z*w
let m = vecmax(zw)*(1/zw[last])
let q = sqrt((m^2 + sqrt(abs(m^4 - m^2)))/2)
let ratio = vecmax(z)/z[0]
echo "case iref=6u itri=7u: peak_m = $&m"
echo "loop_q = $&q"
echo "peak_ratio = $&ratio"
let z = mag(v(n8))
let zw = z*w
let m = vecmax(zw)*(1/zw[last])
let q = sqrt((m^2 + sqrt(abs(m^4 - m^2)))/2)
let ratio = vecmax(z)/z[0]
echo "case iref=6u itri=10u: peak_m = $&m"
echo "loop_q = $&q"
echo "peak_ratio = $&ratio"
let z = mag(v(n9))
let zw = z*w
let m = vecmax(zw)*(1/zw[last])
let q = sqrt((m^2 + sqrt(abs(m^4 - m^2)))/2)
let ratio = vecmax(z)/z[0]
echo "case iref=10u itri=2u: peak_m = $&m"
echo "loop_q = $&q"
echo "peak_ratio = $&ratio"
let z = mag(v(n10))
let zw = z*w
let m = vecmax(zw)*(1/zw[last])
let q = sqrt((m^2 + sqrt(abs(m^4 - m^2)))/2)
let ratio = vecmax(z)/z[0]
echo "case iref=2u itri=10u: peak_m = $&m"
echo "loop_q = $&q"
echo "peak_ratio = $&ratio"

* batch mode would run the analysis again after this block
quit
.endc
.end
