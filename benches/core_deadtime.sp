empico_core dead time from the period at 1 uA and 10 uA
.param iset=1u code=32 ramp=1u
.include benches/core_fixture.spice

.control
let cycles = 10

* code search at 1 uA: the period is linear in the trim capacitance, so 1/gain is linear
* in the code; the line through codes 32 and 0 gives the code that meets 1 MHz/uA
foreach trial 32 0
  alterparam code = $trial
  alterparam iset = 1u
  reset
  save q vdd vprobe#branch
  tran 1n 11.5u
  let qn = v(q)/v(vdd)
  meas tran search_first when qn=0.5 rise=2 td=2.1u
  meas tran search_last when qn=0.5 rise=5 td=2.1u
  meas tran search_current avg i(vprobe) from=search_first to=search_last
  let search_gain = 3e-12/((search_last - search_first)*search_current)
  echo "search: code $trial gain $&search_gain MHz/uA"
  if $trial = 32
    set centre_gain_text = "$&search_gain"
  else
    set zero_gain_text = "$&search_gain"
  end
end
let centre_gain = $centre_gain_text
let zero_gain = $zero_gain_text
let code_found = floor(32*(1 - 1/zero_gain)/(1/centre_gain - 1/zero_gain) + 0.5)
if code_found < 0
  let code_found = 0
end
if code_found > 63
  let code_found = 63
end
echo "search: line through codes 0 and 32 meets 1 MHz/uA at code $&code_found"
set code_text = "$&code_found"

* 10 uA, then 1 uA, each from the supply ramp at the code found
alterparam code = $code_text
alterparam iset = 10u
reset
save q vdd vprobe#branch
tran 0.2n 4.5u
let qn = v(q)/v(vdd)
meas tran high_first when qn=0.5 rise=5 td=2.1u
meas tran high_last when qn=0.5 rise=15 td=2.1u
meas tran high_current avg i(vprobe) from=high_first to=high_last
let high_period = (high_last - high_first)/cycles
set high_period_text = "$&high_period"
set high_current_text = "$&high_current"

alterparam code = $code_text
alterparam iset = 1u
reset
save q vdd vprobe#branch
tran 1n 15u
let qn = v(q)/v(vdd)
meas tran low_first when qn=0.5 rise=2 td=2.1u
meas tran low_last when qn=0.5 rise=12 td=2.1u
meas tran low_current avg i(vprobe) from=low_first to=low_last
let low_period = (low_last - low_first)/cycles

* T(I) = 2*C*Vt/I + 2*t_res, from the two points
let high_period = $high_period_text
let high_current = $high_current_text
let residual_signed = (high_period*high_current - low_period*low_current)/(2*(high_current - low_current))
let residual_signed_ns = residual_signed*1e9
let residual_ns = abs(residual_signed_ns)
let code = $code_text
let gain_code32_mhz_per_ua = $centre_gain_text
let low_gain_mhz_per_ua = 1e-12/(low_period*low_current)
let high_gain_mhz_per_ua = 1e-12/(high_period*high_current)
let low_current_ua = low_current*1e6
let high_current_ua = high_current*1e6
echo "code = $&code"
echo "gain_code32_mhz_per_ua = $&gain_code32_mhz_per_ua"
echo "low_current_ua = $&low_current_ua"
echo "high_current_ua = $&high_current_ua"
echo "low_gain_mhz_per_ua = $&low_gain_mhz_per_ua"
echo "high_gain_mhz_per_ua = $&high_gain_mhz_per_ua"
echo "residual_signed_ns = $&residual_signed_ns"
echo "residual_ns = $&residual_ns"
.endc
.end
