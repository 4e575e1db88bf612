* whole circuit on transistors: gain at the searched code at 0.1, 1 and 10 uA, and at code 32 at
* 1 uA; each read starts powered, with the clock held, as the linearity bench's points do
.param iph=1u code=32 ramp=1u clock_period=1

.control
alterparam powered = 1
foreach point 0.1 1 10 32
  if $point = 32
    alterparam code = 32
    let current = 1u
  else
    alterparam code = $searched
    let current = $point * 1u
  end
  let nominal = 1 / (current * 1e12)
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
  if $point = 32
    echo "circuit_gain_untrimmed = $&gain"
  else
    echo "circuit_gain_{$point} = $&gain"
  end
end
.endc
