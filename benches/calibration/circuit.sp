* whole circuit on transistors at the reads that the calibration lists in reads, codes, currents
* (uA) and the gains that the model expects; each read starts powered, with the clock held, as the
* linearity bench's points do
.param iph=1u code=32 ramp=1u clock_period=1

.control
alterparam powered = 1
let index = 1
while index <= $#reads
  set code_now = $codes[$&index]
  set read_now = $reads[$&index]
  alterparam code = $code_now
  let current = $currents[$&index] * 1u
  let nominal = 1 / (current * 1e12 * $expected[$&index])
  let count = 3
  if current < 1u
    let count = 1
  end
  let first_rise = 1 + floor(200n / nominal)
  let last_rise = first_rise + count
  let stop = 1.3 * (last_rise - 0.5) * nominal
  let largest_step = 2n
  if current > 1u
    let largest_step = 2n * 1u / current
  end
  alterparam iph = $&current
  reset
  save fout v.xpd.vprobe#branch
  tran $&largest_step $&stop 0 $&largest_step
  meas tran read_first when v(fout)=0.9 rise=$&first_rise
  meas tran read_last when v(fout)=0.9 rise=$&last_rise
  meas tran read_current avg i(v.xpd.vprobe) from=$&read_first to=$&read_last
  let gain = count / (read_last - read_first) / read_current * 1e-12
  echo "circuit_gain_$read_now = $&gain"
  let index = index + 1
end
.endc
