* model parameters measured on the core and the mirror: ramp capacitance and the bank's lag per
* code, trip point, period and latch delay at 0.1, 1 and 10 uA, and mirror ratio at 1 uA
.param iset=1u code=0 ramp=1u

* mirror alone at 1 uA, its output held where the steering switch holds it
.param iph_mirror=1u
xpd_mirror ipd_mirror 0 empico_photodiode iph={iph_mirror}
xmirror_alone vdd 0 ipd_mirror vdd iout_mirror empico_mirror
vprobe_mirror iout_mirror hold_mirror 0
vhold_mirror hold_mirror 0 1.05

* ramp 1 charging from 0 V, its bank empty, the latch set
.ic v(q)=0 v(qb)={vdd} v(xcore.ramp1)=0 v(xcore.ramp2)=0 v(xcore.bank1)=0 v(xcore.bank2)=0

.control
alterparam powered = 1
reset

* mirror ratio
op
let ratio = i(vprobe_mirror)/i(v.xpd_mirror.vprobe)
echo "mirror_ratio = $&ratio"

* charge per volt on ramp 1 from 0.1 to 0.7 V at 1 uA, and the time its bank lags it at 0.7 V,
* at code 0, each lower bit alone, the centre code and the centre code with each lower bit added
foreach point 0 1 2 4 8 16 32 33 34 36 40 48
  alterparam code = $point
  alterparam iset = 1u
  reset
  save xcore.ramp1 xcore.bank1 vprobe#branch
  tran 1n 0.9u 0 1n
  meas tran charge_low when v(xcore.ramp1)=0.1 rise=1
  meas tran charge_high when v(xcore.ramp1)=0.7 rise=1
  meas tran bank_high when v(xcore.bank1)=0.7 rise=1
  meas tran charge_current avg i(vprobe) from=$&charge_low to=$&charge_high
  let capacitance = charge_current*(charge_high - charge_low)/0.6
  let lead = bank_high - charge_high
  echo "capacitance_code_{$point} = $&capacitance"
  echo "lead_code_{$point} = $&lead"
end

* trip point from a slow ramp: ramp 1's highest voltage in the 200 ns before qb falls
alterparam code = 32
alterparam iset = 0.1u
reset
save q qb vdd xcore.ramp1
tran 2n 8u 0 2n
let qbn = v(qb)/v(vdd)
meas tran trip_flip when qbn=0.5 fall=1
let trip_from = trip_flip - 200e-9
meas tran trip_v max v(xcore.ramp1) from=$&trip_from to=$&trip_flip
echo "trip_v = $&trip_v"
set trip_text = "$&trip_v"

* whole periods of q at code 32; the first periods at 10 uA are skipped while the ramps settle
* The latch delay runs from the instant that ramp 1, carried on at its slope over the 0.1 V below
* the last 50 mV, reaches the trip point to q's rise. At 0.1 uA the ramp itself barely reaches
* the trip point before the latch pulls it back.
foreach point 0.1 1 10
  alterparam iset = {$point}u
  reset
  save q vdd vprobe#branch xcore.ramp1
  if $point = 10
    tran 0.1n 1.2u 0 0.1n
    let first = 4
    let last = 7
  else
    let stop = 2.4u / $point
    let largest_step = 1n
    if $point = 0.1
      let largest_step = 2n
    end
    tran $&largest_step $&stop 0 $&largest_step
    let first = 1
    let last = 2
  end
  let qn = v(q)/v(vdd)
  meas tran period_first when qn=0.5 rise=$&first
  meas tran period_last when qn=0.5 rise=$&last
  meas tran period_current avg i(vprobe) from=$&period_first to=$&period_last
  let period = (period_last - period_first)/(last - first)
  meas tran hand_start when qn=0.5 fall=$&first
  let level_low = $trip_text - 0.15
  let level_high = $trip_text - 0.05
  meas tran ramp_low when v(xcore.ramp1)=$&level_low rise=1 td=$&hand_start
  meas tran ramp_high when v(xcore.ramp1)=$&level_high rise=1 td=$&hand_start
  meas tran hand_off when qn=0.5 rise=1 td=$&ramp_high
  let reach = ramp_high + 0.05*(ramp_high - ramp_low)/0.1
  let latch_delay = hand_off - reach
  echo "period_{$point}ua = $&period"
  echo "period_current_{$point}ua = $&period_current"
  echo "latch_delay_{$point}ua = $&latch_delay"
end
.endc
