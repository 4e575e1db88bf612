empico_core bank voltage when its reset lets go, at 1, 10 and 20 uA
.param iset=1u code=0 ramp=0.2u
.include benches/core_fixture.spice

* code 0 gives the smallest bank and the shortest reset, so the largest share is left behind
* each point reads the ramp 1 cycle that ends at the fourth release of reset1 after 1 us: the
* bank's peak since the release before it, and its voltage when reset1 falls through vdd/2
.control
foreach point 1 10 20
  let largest_step = 1n / $point
  let stop = 1u + 6u / $point
  alterparam iset = {$point}u
  reset
  save vdd xcore.reset1 xcore.bank1 xcore.ramp1
  tran $&largest_step $&stop 0 $&largest_step
  let resetn = v(xcore.reset1)/v(vdd)
  meas tran release_before when resetn=0.5 fall=3 td=1u
  meas tran release when resetn=0.5 fall=4 td=1u
  meas tran bank_peak max v(xcore.bank1) from=$&release_before to=$&release
  meas tran bank_left find v(xcore.bank1) at=$&release
  meas tran ramp_left find v(xcore.ramp1) at=$&release
  let bank_left_mv = bank_left*1e3
  let ramp_left_mv = ramp_left*1e3
  let residue_signed_pct = 100*bank_left/bank_peak
  let residue_pct = abs(residue_signed_pct)
  echo "bank_peak_{$point}ua_v = $&bank_peak"
  echo "bank_left_{$point}ua_mv = $&bank_left_mv"
  echo "ramp_left_{$point}ua_mv = $&ramp_left_mv"
  echo "residue_{$point}ua_signed_pct = $&residue_signed_pct"
  echo "residue_{$point}ua_pct = $&residue_pct"
end
.endc
.end
