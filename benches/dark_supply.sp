empico_core supply current in the dark with a ramp held anywhere from 0 V to vdd
.param iset=0 code=32 ramp=1u powered=1
.param sweep=20u held1=0 held2=1
.include benches/core_fixture.spice

* supply current averaged over 200 ns, so that switching spikes of the latch do not count
* one ramp swept from 0 V to vdd while the other sits at vdd, which keeps the swept ramp's
* nor in its charging state (q low while ramp 1 is swept)
vhold1 hold1 0 pwl(0 {held1*vdd} 1u {held1*vdd} {1u+sweep} {vdd})
rhold1 hold1 xcore.ramp1 100
vhold2 hold2 0 pwl(0 {held2*vdd} 1u {held2*vdd} {1u+sweep} {vdd})
rhold2 hold2 xcore.ramp2 100

.control
save vsupply#branch q qb xcore.ramp1 xcore.ramp2

* ramp 1 swept, ramp 2 at vdd
alterparam held1 = 0
alterparam held2 = 1
reset
tran 10n 21.5u
linearize vsupply#branch v(q) v(qb) v(xcore.ramp1)
let charge = integ(-i(vsupply))
let points = length(time)
let idd = (charge[20,points-1] - charge[0,points-21])/200e-9*1e6
let mid_time = time[10,points-11]
let inside = (mid_time gt 1.2u) and (mid_time lt 20.8u)
let sweep1_peak = vecmax(idd*inside)
let at_peak = (idd*inside) ge (sweep1_peak - 1e-6)
let sweep1_ramp = mean(v(xcore.ramp1)[10,points-11]*at_peak)/mean(at_peak)
let sweep1_q = mean(v(q)[10,points-11]*at_peak)/mean(at_peak)
let sweep1_qb = mean(v(qb)[10,points-11]*at_peak)/mean(at_peak)
let idd_rest = idd[80]
set peak1_text = "$&sweep1_peak"
set at1_text = "$&sweep1_ramp"
set q1_text = "$&sweep1_q"
set qb1_text = "$&sweep1_qb"
set rest_text = "$&idd_rest"

* ramp 2 swept, ramp 1 at vdd
alterparam held1 = 1
alterparam held2 = 0
reset
tran 10n 21.5u
linearize vsupply#branch v(q) v(qb) v(xcore.ramp2)
let charge = integ(-i(vsupply))
let points = length(time)
let idd = (charge[20,points-1] - charge[0,points-21])/200e-9*1e6
let mid_time = time[10,points-11]
let inside = (mid_time gt 1.2u) and (mid_time lt 20.8u)
let sweep2_peak = vecmax(idd*inside)
let at_peak = (idd*inside) ge (sweep2_peak - 1e-6)
let sweep2_ramp = mean(v(xcore.ramp2)[10,points-11]*at_peak)/mean(at_peak)
let sweep2_q = mean(v(q)[10,points-11]*at_peak)/mean(at_peak)
let sweep2_qb = mean(v(qb)[10,points-11]*at_peak)/mean(at_peak)

let ramp1_peak = $peak1_text
let ramp1_at = $at1_text
let ramp1_q = $q1_text
let ramp1_qb = $qb1_text
let rest = $rest_text
echo "ramp1_peak_ua = $&ramp1_peak"
echo "ramp1_at_peak_v = $&ramp1_at"
echo "ramp1_q_v = $&ramp1_q"
echo "ramp1_qb_v = $&ramp1_qb"
echo "ramp2_peak_ua = $&sweep2_peak"
echo "ramp2_at_peak_v = $&sweep2_ramp"
echo "ramp2_q_v = $&sweep2_q"
echo "ramp2_qb_v = $&sweep2_qb"
echo "idd_ramps_low_ua = $&rest"
let idd_peak_ua = max(ramp1_peak, sweep2_peak)
echo "idd_peak_ua = $&idd_peak_ua"
.endc
.end
