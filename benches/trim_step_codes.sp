empico_core trim step at 1 uA, every code simulated
.param iset=1u code=0 ramp=0.2u
.include benches/core_fixture.spice

* each code starts powered with ramp 1 about to charge from 0 V, because an operating point
* leaves the latch metastable
.ic v(q)=0 v(qb)={vdd} v(xcore.ramp1)=0 v(xcore.ramp2)=0 v(xcore.bank1)=0 v(xcore.bank2)=0

* Each code reads the first whole period, from the first rise of q to the second, which on the
* whole circuit agreed with the next three within 0.02%. A 2 ns maximum step scattered single
* periods by 0.3%, a quarter of the limit, so the step is 1 ns.
.control
setplot const
let reciprocal = vector(64) * 0
let gain = vector(64) * 0
let period_last = 1.5e-6
alterparam powered = 1
save q vprobe#branch

let code = 0
while code < 64
  alterparam code = $&code
  reset

  * the second rise comes after one and a half periods, and the period grows by about 1% a
  * code, so the last one sets the length of this run; one that holds fewer than two rises
  * is repeated at 4 us
  let stop = 1.56 * period_last + 30e-9
  tran 10n $&stop 0 1n
  let points = length(time)
  let rises = (v(q)[1,points-1] gt 0.9) * (v(q)[0,points-2] le 0.9)
  if mean(rises) * (points - 1) < 1.5
    tran 10n 4u 0 1n
  end
  meas tran code_first when v(q)=0.9 rise=1 td=100n
  meas tran code_second when v(q)=0.9 rise=2 td=100n
  meas tran code_current avg i(vprobe) from=$&code_first to=$&code_second
  let period_last = code_second - code_first
  let code_gain = 1 / period_last / code_current * 1e-12
  let gain[code] = code_gain
  let reciprocal[code] = 1 / code_gain
  echo "gain: code $&code $&code_gain MHz/uA"
  let code = code + 1
end

* largest step between neighbours, as a share of the lower code's gain
let largest = 0
let worst_code = 0
let code = 0
while code < 63
  let step = 100 * (1 - reciprocal[code] / reciprocal[code + 1])
  if abs(step) > largest
    let largest = abs(step)
    let worst_code = code
  end
  let code = code + 1
end
let span = 100 * (1 - reciprocal[0] / reciprocal[63])
echo "max_step_pct = $&largest"
echo "max_step_code = $&worst_code"
let gain_first = gain[0]
let gain_last = gain[63]
echo "gain_code0_mhz_per_ua = $&gain_first"
echo "gain_code63_mhz_per_ua = $&gain_last"
echo "span_pct = $&span"
.endc
.end
