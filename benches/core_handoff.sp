empico_core hand-offs and reset current at 0.1 uA
.param iset=0.1u code=32 ramp=1u
.include benches/core_fixture.spice

* copy of the ramp 1 reset switch: its gate and drain follow the core's reset1 and ramp1 through
* buffers that draw nothing from them, so its current is that of the switch in the core, also
* when the core is an extracted netlist whose devices carry the extractor's names
breset_gate reset_copy_gate 0 v = v(xcore.reset1)
breset_drain reset_copy_source 0 v = v(xcore.ramp1)
vreset_copy reset_copy_source reset_copy_drain 0
xreset_copy reset_copy_drain reset_copy_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
let window = 60e-6
let window_start = 2.5e-6

* gain at 1 uA and the same code sets the expected count
alterparam iset = 1u
reset
save q qb vdd vprobe#branch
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
save q qb vdd vprobe#branch xcore.det xcore.ramp1 vreset_copy#branch
tran 2n 63u
let qn = v(q)/v(vdd)
let qbn = v(qb)/v(vdd)
let high = qn gt 0.5
let points = length(high)
let inside = (time gt window_start) and (time lt window_start + window)
let edges = abs(high[1,points-1] - high[0,points-2]) * inside[1,points-1]
let handoffs = mean(edges)*(points-1)
meas tran handoff_current avg i(vprobe) from=2.5u to=62.5u
let gain_1ua = $gain_text
let expected_handoffs = 2*gain_1ua*1e12*handoff_current*window
let handoff_error_pct = 100*(handoffs - expected_handoffs)/expected_handoffs
meas tran det_peak_v max v(xcore.det) from=2.5u to=62.5u

* trip point of ramp 1 from the last 200 ns before its second flip
meas tran trip_flip when qbn=0.5 fall=2 td=2.5u
let trip_from = trip_flip - 200e-9
meas tran trip_v max v(xcore.ramp1) from=$&trip_from to=$&trip_flip

* reset current of the charging ramp 1 up to the moment q has risen by a tenth of the
* supply, which comes after qb crosses the other nor's threshold
meas tran q_start_at when qn=0.1 rise=2 td=2.5u
let reset_current = abs(i(vreset_copy))
let reset_window = q_start_at - 1e-6
meas tran reset_peak max reset_current from=$&reset_window to=$&q_start_at
let reset_leak_na = reset_peak*1e9

echo "handoffs = $&handoffs"
echo "expected_handoffs = $&expected_handoffs"
echo "handoff_error_pct = $&handoff_error_pct"
echo "reset_leak_na = $&reset_leak_na"
echo "det_peak_v = $&det_peak_v"
echo "trip_v = $&trip_v"
.endc
.end
