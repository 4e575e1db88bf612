empico supply current with en low and 10 uA of light
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice

.control
alterparam clock_period = 1

* powered with en low from the start: the operating point settles every node but the latch,
* which the fixture sets with q low, so the power-down sets it within the first 0.3 us; the
* current is averaged from 2 to 3 us
alterparam powered = 1
alterparam enable = 0
alterparam iph = 10u
reset
save vsupply#branch ipd fout xdut.q xdut.qb xdut.xcore.ramp1 xdut.xcore.ramp2 xdut.xcore.bank1 xdut.xcore.bank2
tran 5n 3u 0 5n
meas tran off_average avg i(vsupply) from=2u to=3u
meas tran ipd_end find v(ipd) at=3u
meas tran fout_end find v(fout) at=3u
meas tran q_end find v(xdut.q) at=3u
meas tran qb_end find v(xdut.qb) at=3u
meas tran ramp_end max v(xdut.xcore.ramp1) from=2u to=3u
meas tran ramp2_end max v(xdut.xcore.ramp2) from=2u to=3u
meas tran bank_end max v(xdut.xcore.bank1) from=2u to=3u
meas tran bank2_end max v(xdut.xcore.bank2) from=2u to=3u
let off_supply_ua = abs(off_average)*1e6
let off_supply_signed_ua = -off_average*1e6
let photodiode_bias_mv = abs(ipd_end)*1e3
let photodiode_bias_signed_mv = ipd_end*1e3
let held = ramp_end
if ramp2_end > held
  let held = ramp2_end
end
if bank_end > held
  let held = bank_end
end
if bank2_end > held
  let held = bank2_end
end
let held_mv = held*1e3
set off_supply_ua_text = "$&off_supply_ua"
set off_supply_signed_ua_text = "$&off_supply_signed_ua"
set photodiode_bias_mv_text = "$&photodiode_bias_mv"
set photodiode_bias_signed_mv_text = "$&photodiode_bias_signed_mv"
set off_fout_text = "$&fout_end"
set off_q_text = "$&q_end"
set off_qb_text = "$&qb_end"
set off_held_text = "$&held_mv"

* power-up on a 1 us supply ramp with en low: the kick and the power-down together leave the
* latch set with q high, and nothing toggles after 3 us
alterparam powered = 0
reset
save fout xdut.q xdut.qb
tran 5n 6u 0 5n
meas tran rampup_q find v(xdut.q) at=6u
meas tran rampup_qb find v(xdut.qb) at=6u
meas tran rampup_fout_low min v(fout) from=3u to=6u

let off_supply_ua = $off_supply_ua_text
let off_supply_signed_ua = $off_supply_signed_ua_text
let photodiode_bias_mv = $photodiode_bias_mv_text
let photodiode_bias_signed_mv = $photodiode_bias_signed_mv_text
let off_fout_v = $off_fout_text
let off_q_v = $off_q_text
let off_qb_v = $off_qb_text
let off_held_mv = $off_held_text
echo "off_supply_ua = $&off_supply_ua"
echo "off_supply_signed_ua = $&off_supply_signed_ua"
echo "photodiode_bias_mv = $&photodiode_bias_mv"
echo "photodiode_bias_signed_mv = $&photodiode_bias_signed_mv"
echo "off_fout_v = $&off_fout_v"
echo "off_q_v = $&off_q_v"
echo "off_qb_v = $&off_qb_v"
echo "off_held_mv = $&off_held_mv"
echo "power_up_off_q_v = $&rampup_q"
echo "power_up_off_qb_v = $&rampup_qb"
echo "power_up_off_fout_min_v = $&rampup_fout_low"
.endc
.end
