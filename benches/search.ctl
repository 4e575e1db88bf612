* successive approximation of the trim code on the transistors at 1 uA
.control
* state lives in the const plot, which outlasts each transient's own plot
setplot const
save fout v.xpd.vprobe#branch

* the 50 MHz clock's edges double the cost of each trial, so the search runs with it held
alterparam clock_period = 1
let code_found = 0
let gain_found = 0
let gain_above = 0
let searched = 0
let bit = 32
let trial = 0
let candidate = 0
let measured_zero = 0
let gain_centre = 0

while searched < 8
  if bit >= 1
    let trial = code_found + bit
  else
    let trial = candidate
  end
  set trial_text = "$&trial"
  alterparam code = $trial_text
  alterparam iph = 1u
  reset
  if $?search_temp
    option temp = $search_temp
  end
  tran 10n 16u 0 2n
  meas tran search_first when v(fout)=0.9 rise=1 td=4u
  meas tran search_last when v(fout)=0.9 rise=9 td=4u
  meas tran search_current avg i(v.xpd.vprobe) from=$&search_first to=$&search_last
  let search_gain = 8 / (search_last - search_first) / search_current * 1e-12
  echo "search: code $&trial gain $&search_gain MHz/uA"
  if trial = 32
    let gain_centre = search_gain
  end

  if bit >= 1
    if search_gain >= 1
      let code_found = trial
      let gain_found = search_gain
    end
    let bit = floor(bit / 2)
    if bit < 1
      let candidate = code_found + 1
      if code_found = 0
        if gain_found = 0
          let candidate = 0
          let measured_zero = 1
        end
      end
      if candidate > 63
        let searched = 8
      end
    end
  else
    if measured_zero = 1
      let gain_found = search_gain
      let measured_zero = 0
      let candidate = 1
    else
      let gain_above = search_gain
      if abs(gain_above - 1) < abs(gain_found - 1)
        let code_found = candidate
        let gain_found = gain_above
      end
      let searched = 8
    end
  end
  let searched = searched + 1
end

echo "code = $&code_found"
echo "searched_gain_mhz_per_ua = $&gain_found"
.endc
