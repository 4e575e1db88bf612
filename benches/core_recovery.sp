empico_core recovery from the dead state and from every forced start state
.param iset=0.1u code=32 ramp=1u force=0 force_at=1u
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

* signoff sets MC_MM_SWITCH to 1 in its mismatch samples
vsample sample 0 {MC_MM_SWITCH}

* start states, 0 V unless a run sets them
.ic v(q)={q_start} v(qb)={qb_start} v(xcore.ramp1)={ramp_start} v(xcore.ramp2)={ramp_start}
+ v(xcore.bank1)={ramp_start} v(xcore.bank2)={ramp_start}

.control
* supply and trip point of ramp 1 at 1 uA, from the last 200 ns before its second flip, with
* the supply already up and the latch let go from both outputs low
alterparam iset = 1u
alterparam powered = 1
reset
save q qb vdd xcore.ramp1 sample
tran 1n 2.8u
let qbn = v(qb)/v(vdd)
meas tran supply_v find v(vdd) at=2.7u
meas tran trip_flip when qbn=0.5 fall=2 td=0.2u
let trip_from = trip_flip - 200e-9
meas tran trip_v max v(xcore.ramp1) from=$&trip_from to=$&trip_flip
meas tran sample_run find v(sample) at=1n
set supply_text = "$&supply_v"
set trip_text = "$&trip_v"
set sample_text = "$&sample_run"

* dead state at 0.1 uA: upset 1 us after a powered start with ramp 1 charging, recovered if q
* toggles three times once the detector has let go. The three toggles take one and a half
* periods, 17 us at the slow corner.
alterparam iset = 0.1u
alterparam force = 1
alterparam qb_start = $supply_text
reset
save q qb vdd force xcore.det
tran 2n 25u 0 2n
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
* edge counts are sums of floating-point means, which can land a hair under a whole number
let upset_recovered = edges_after ge 2.5
let recovery_us = (detector_cleared - release)*1e6
let dead_state_v = max(dead_low_q, dead_low_qb)
set upset_text = "$&upset_recovered"
set recovery_text = "$&recovery_us"
set dead_text = "$&dead_state_v"

* start states: each of the four levels of q and qb, with both ramps and banks at the rail
* and at the trip point and the supply already up, at 1 uA so that each run is short on the
* extracted core; recovered when q toggles at least three times after 2 us
* The third toggle of q came last in states 5 and 0 at tt, ss_cold and ff_hot (1.06 and 1.04 us
* at tt, 1.20 and 1.14 us at ss_cold, against 0.52 to 1.00 us and 0.62 to 1.07 us in the
* others). The mismatch samples run these two and state 6, the start from which earlier
* detectors failed to recover (doc/notes/dead_state_recovery.rst).
alterparam force = 0
alterparam iset = 1u
setplot const
let supply = $supply_text
let trip = $trip_text
let sample_run = $sample_text
if sample_run > 0.5
  compose states values 5 0 6
else
  compose states values 0 1 2 3 4 5 6 7
end
let states_run = length(states)
let states_recovered = 0
let index = 0
while index < states_run
  let state = states[index]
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
  tran 1n 4.5u 0 2n
  let half = supply/2
  let third_toggle = -1e-6
  meas tran third_toggle when v(q)=$&half cross=3
  let third_us = third_toggle*1e6
  let high = v(q) gt half
  let points = length(high)
  let after = time gt 2e-6
  let edges = abs(high[1,points-1] - high[0,points-2]) * after[1,points-1]
  let state_edges = mean(edges)*(points-1)
  echo "start state $&state q=$q_text qb=$qb_text ramps=$ramp_text: $&state_edges edges after 2 us, third at $&third_us us"
  if state_edges ge 2.5
    let states_recovered = states_recovered + 1
  end
  let index = index + 1
end

let upset_recovered = $upset_text
let recovery_us = $recovery_text
let dead_state_v = $dead_text
let recovered = upset_recovered and (states_recovered eq states_run)
echo "trip_v = $&trip"
echo "dead_state_v = $&dead_state_v"
echo "upset_recovered = $&upset_recovered"
echo "recovery_us = $&recovery_us"
echo "states_run = $&states_run"
echo "states_recovered = $&states_recovered"
echo "recovered = $&recovered"
.endc
.end
