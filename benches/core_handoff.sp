empico_core hand-offs at 0.1 uA and recovery from the dead state
.param iset=0.1u code=32 ramp=1u force=0 force_at=15u

* supply ramp through a source resistance
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 1

* bench current mirror feeding iin through a zero-volt probe
iref bias 0 pwl(0 0 {ramp} {iset})
xdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout mirror bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe mirror iin 0
cwire_iin iin 0 10f

* kick held until the supply is up, then released with a finite edge
vkick kick_source 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {2*ramp+2n} 0)
rkick kick_source kick 10k

* upset: for 15 ns both outputs are pulled low while a strong pfet lifts iin, so both
* ramps charge to the rail through their steering switches and the core is left in the
* dead state, well inside the detector's own delay
vforce force 0 pwl(0 0 {force_at} 0 {force_at+0.5n} {force*vdd} {force_at+15n} {force*vdd} {force_at+15.5n} 0)
xforce_q q force 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce_qb qb force 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
bforce_bar force_bar_source 0 v = v(vdd) - v(force)
rforce_bar force_bar_source force_bar 1k
xforce_iin iin force_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim pins from inverters, levels inverted ahead of them
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
vcode0 code0 0 pwl(0 0 {ramp} {(1-bit0)*vdd})
vcode1 code1 0 pwl(0 0 {ramp} {(1-bit1)*vdd})
vcode2 code2 0 pwl(0 0 {ramp} {(1-bit2)*vdd})
vcode3 code3 0 pwl(0 0 {ramp} {(1-bit3)*vdd})
vcode4 code4 0 pwl(0 0 {ramp} {(1-bit4)*vdd})
vcode5 code5 0 pwl(0 0 {ramp} {(1-bit5)*vdd})
xdrive0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
xdrive1 code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
xdrive2 code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
xdrive3 code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
xdrive4 code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
xdrive5 code5 0 0 vdd vdd trim5 sky130_fd_sc_hd__inv_1

xcore vdd 0 iin kick trim0 trim1 trim2 trim3 trim4 trim5 q qb empico_core
* output buffer input and wire on q
xloadn qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_q q 0 2f

.control
let window = 60e-6
let window_start = 2.5e-6

* gain at 1 uA and the same code sets the expected count
alterparam iset = 1u
reset
save q qb vdd vprobe#branch xcore.det force @m.xcore.xreset1.msky130_fd_pr__nfet_01v8[id]
tran 1n 12u
let qn = v(q)/v(vdd)
meas tran gain_first when qn=0.5 rise=2 td=2.1u
meas tran gain_last when qn=0.5 rise=6 td=2.1u
meas tran gain_current avg i(vprobe) from=gain_first to=gain_last
let gain_1ua = 4e-12/((gain_last - gain_first)*gain_current)
set gain_text = "$&gain_1ua"

* hand-offs at 0.1 uA: every crossing of q through half the supply in the window
alterparam iset = 0.1u
reset
save q qb vdd vprobe#branch xcore.det force @m.xcore.xreset1.msky130_fd_pr__nfet_01v8[id]
tran 2n 63u
let qn = v(q)/v(vdd)
let high = qn gt 0.5
let points = length(high)
let inside = (time gt window_start) and (time lt window_start + window)
let edges = abs(high[1,points-1] - high[0,points-2]) * inside[1,points-1]
let handoffs = mean(edges)*(points-1)
meas tran handoff_current avg i(vprobe) from=2.5u to=62.5u
let gain_1ua = $gain_text
let expected_handoffs = 2*gain_1ua*1e12*handoff_current*window
meas tran det_peak_v max v(xcore.det) from=2.5u to=62.5u

* reset current of the charging ramp 1 up to the moment q has risen by a tenth of the
* supply, which comes after qb crosses the other nor's threshold
meas tran q_start when qn=0.1 rise=2 td=2.5u
let reset_current = abs(@m.xcore.xreset1.msky130_fd_pr__nfet_01v8[id])
let reset_window = q_start - 1e-6
meas tran reset_peak max reset_current from=$&reset_window to=$&q_start
let reset_leak_na = reset_peak*1e9
set handoff_text = "$&handoffs"
set expected_text = "$&expected_handoffs"
set leak_text = "$&reset_leak_na"
set det_text = "$&det_peak_v"

* dead state: upset at 15 us, recovered if hand-offs resume within 30 us
alterparam iset = 0.1u
alterparam force = 1
reset
save q qb vdd vprobe#branch xcore.det force @m.xcore.xreset1.msky130_fd_pr__nfet_01v8[id]
tran 2n 45u
let qn = v(q)/v(vdd)
let detn = v(xcore.det)/v(vdd)
meas tran release when v(force)=0.1 fall=1
let dead_from = release + 2e-9
let dead_to = release + 10e-9
meas tran dead_low_q max v(q) from=$&dead_from to=$&dead_to
meas tran dead_low_qb max v(qb) from=$&dead_from to=$&dead_to
meas tran detector_fired when detn=0.5 rise=1 td=$&release
meas tran detector_cleared when detn=0.5 fall=1 td=$&detector_fired
let high = qn gt 0.5
let points = length(high)
let after = time gt detector_cleared
let edges = abs(high[1,points-1] - high[0,points-2]) * after[1,points-1]
let edges_after = mean(edges)*(points-1)
let recovered = edges_after ge 3
let recovery_us = (detector_cleared - release)*1e6
let dead_state_v = max(dead_low_q, dead_low_qb)

let handoffs = $handoff_text
let expected_handoffs = $expected_text
let reset_leak_na = $leak_text
let det_peak_v = $det_text
echo "handoffs = $&handoffs"
echo "expected_handoffs = $&expected_handoffs"
echo "reset_leak_na = $&reset_leak_na"
echo "det_peak_v = $&det_peak_v"
echo "dead_state_v = $&dead_state_v"
echo "recovered = $&recovered"
echo "recovery_us = $&recovery_us"
echo "edges_after = $&edges_after"
.endc
.end
