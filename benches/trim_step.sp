empico_core trim step at 1 uA over all 64 codes
.param iset=1u code=0 ramp=0.2u
.options method=gear
.include benches/core_fixture.spice

.control
setplot const
let gains = vector(64)
let code = 0
while code < 64
  alterparam code = $&code
  reset
  save q vprobe#branch
  tran 10n 9u 0 1n
  meas tran step_first when v(q)=0.9 rise=1 td=1u
  meas tran step_last when v(q)=0.9 rise=5 td=1u
  meas tran step_current avg i(vprobe) from=$&step_first to=$&step_last
  let gains[code] = 4 / (step_last - step_first) / step_current * 1e-12
  let code_gain = gains[code]
  echo "gain: code $&code $&code_gain MHz/uA"
  let code = code + 1
end

let largest = 0
let worst_code = 0
let code = 0
while code < 63
  let step = 100 * (gains[code] - gains[code + 1]) / gains[code]
  if abs(step) > largest
    let largest = abs(step)
    let worst_code = code
  end
  let code = code + 1
end
let span = 100 * (gains[0] - gains[63]) / gains[0]
echo "max_step_pct = $&largest"
echo "max_step_code = $&worst_code"
echo "span_pct = $&span"
.endc
.end
