empico_core hand-offs at 0.1 uA and recovery from the dead state
.param iset=0.1u code=32 ramp=1u force=0 force_at=15u
.param q_start=0 qb_start=0 ramp_start=0
.include benches/core_fixture.spice

* upset: for 15 ns both outputs are pulled low while a strong pfet lifts iin, so both ramps
* charge to the rail through their steering switches and the core is left in the dead state
* the pfet's source and gate sit at 0 V and vdd outside the upset, so it has no path into iin
vforce force 0 pwl(0 0 {force_at} 0 {force_at+0.5n} {force*vdd} {force_at+15n} {force*vdd} {force_at+15.5n} 0)
xforce_q q force 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce_qb qb force 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
bforce_bar force_bar_source 0 v = v(vdd) - v(force)
rforce_bar force_bar_source force_bar 1k
rforce_rail force force_rail 1k
xforce_iin iin force_bar force_rail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy of the ramp 1 reset switch: its gate and drain follow the core's reset1 and ramp1 through
* buffers that draw nothing from them, so its current is that of the switch in the core, also
* when the core is an extracted netlist whose devices carry the extractor's names
breset_gate reset_copy_gate 0 v = v(xcore.reset1)
breset_drain reset_copy_source 0 v = v(xcore.ramp1)
vreset_copy reset_copy_source reset_copy_drain 0
xreset_copy reset_copy_drain reset_copy_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start states; zero in every run from the supply ramp, where all nodes start at 0 V
.ic v(q)={q_start} v(qb)={qb_start} v(xcore.ramp1)={ramp_start} v(xcore.ramp2)={ramp_start}
+ v(xcore.bank1)={ramp_start} v(xcore.bank2)={ramp_start}

.control
let window = 60e-6
let window_start = 2.5e-6

* gain at 1 uA and the same code sets the expected count
alterparam iset = 1u
reset
save q qb vdd vprobe#branch
tran 1n 12u
let qn = v(q)/v(vdd)
meas tran supply_v find v(vdd) at=11u
set supply_text = "$&supply_v"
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
set handoff_text = "$&handoffs"
set expected_text = "$&expected_handoffs"
set error_text = "$&handoff_error_pct"
set leak_text = "$&reset_leak_na"
set det_text = "$&det_peak_v"
set trip_text = "$&trip_v"

* dead state: upset at 15 us, recovered if hand-offs resume within 30 us
alterparam iset = 0.1u
alterparam force = 1
reset
save q qb vdd force xcore.det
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
let upset_recovered = edges_after ge 3
let recovery_us = (detector_cleared - release)*1e6
let dead_state_v = max(dead_low_q, dead_low_qb)
set upset_text = "$&upset_recovered"
set recovery_text = "$&recovery_us"
set dead_text = "$&dead_state_v"

* start states: each of the four levels of q and qb, with both ramps and banks at the rail
* and at the trip point and the supply already up, at 1 uA so that each run is short on the
* extracted core; recovered when q toggles at least three times after 3 us
alterparam force = 0
alterparam powered = 1
alterparam iset = 1u
setplot const
let supply = $supply_text
let trip = $trip_text
let states_recovered = 0
let state = 0
while state < 8
  let q_level = supply*(floor(state/2) - 2*floor(state/4))
  let qb_level = supply*(state - 2*floor(state/2))
  let ramp_level = trip
  if state >= 4
    let ramp_level = supply
  end
  set q_text = "$&q_level"
  set qb_text = "$&qb_level"
  set ramp_text = "$&ramp_level"
  alterparam q_start = $q_text
  alterparam qb_start = $qb_text
  alterparam ramp_start = $ramp_text
  reset
  save q
  tran 1n 8u
  let high = v(q) gt supply/2
  let points = length(high)
  let after = time gt 3e-6
  let edges = abs(high[1,points-1] - high[0,points-2]) * after[1,points-1]
  let state_edges = mean(edges)*(points-1)
  echo "start state q=$q_text qb=$qb_text ramps=$ramp_text: $&state_edges edges after 3 us"
  if state_edges ge 3
    let states_recovered = states_recovered + 1
  end
  let state = state + 1
end

let handoffs = $handoff_text
let expected_handoffs = $expected_text
let handoff_error_pct = $error_text
let reset_leak_na = $leak_text
let det_peak_v = $det_text
let upset_recovered = $upset_text
let recovery_us = $recovery_text
let dead_state_v = $dead_text
let recovered = upset_recovered and (states_recovered eq 8)
echo "handoffs = $&handoffs"
echo "expected_handoffs = $&expected_handoffs"
echo "handoff_error_pct = $&handoff_error_pct"
echo "reset_leak_na = $&reset_leak_na"
echo "det_peak_v = $&det_peak_v"
echo "trip_v = $&trip"
echo "dead_state_v = $&dead_state_v"
echo "upset_recovered = $&upset_recovered"
echo "recovery_us = $&recovery_us"
echo "states_recovered = $&states_recovered"
echo "recovered = $&recovered"
.endc
.end
