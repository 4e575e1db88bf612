* trim code on the transistors at 1 uA, closest to 1 MHz/uA
* The period grows in proportion to the ramp capacitance, which is linear in the code, so
* 1/gain is a straight line in the code. The gains at codes 32 and 0 give the line, the code
* where it meets 1 is tried next, and the search steps from there, one code at a time, until
* it holds a code at or above 1 MHz/uA next to one below, and keeps the closer of the two.
* At most 8 trials. A bench that sets search_line_only keeps the code where the line meets
* 1 MHz/uA, within a code of the closest, after three trials.
* Each trial starts powered, with the input node settled and the latch set, and reads the
* first whole period, from the first rise of fout to the second.
.control
* state lives in the const plot, which outlasts each transient's own plot
setplot const
save fout v.xpd.vprobe#branch

* the 50 MHz clock's edges double the cost of each trial, so the search runs with it held
alterparam clock_period = 1
alterparam powered = 1
let code_found = 0
let gain_found = 0
let last_gain = 0
let gain_centre = 0
let gain_zero = 0
let predicted = 32
* highest code seen at or above 1 MHz/uA, lowest code seen below it, and their gains
let above_code = -1
let above_gain = 0
let below_code = 64
let below_gain = 0
let trial = 32
let trials = 0
let bracketed = 0
let trial_stop = 2.2e-6

while trials < 8
  set trial_text = "$&trial"
  alterparam code = $trial_text
  alterparam iph = 1u
  reset
  if $?search_temp
    option temp = $search_temp
  end
  * The second rise comes after one and a half periods. A code far off the line, as a fault
  * can make, gets a second run of 3 us, enough for 0.5 MHz/uA.
  tran 10n $&trial_stop 0 2n
  let points = length(time)
  let rises = (v(fout)[1,points-1] gt 0.9) * (v(fout)[0,points-2] le 0.9)
  if mean(rises) * (points - 1) < 1.5
    tran 10n 3u 0 2n
  end
  meas tran search_first when v(fout)=0.9 rise=1 td=100n
  meas tran search_last when v(fout)=0.9 rise=2 td=100n
  meas tran search_current avg i(v.xpd.vprobe) from=$&search_first to=$&search_last
  let search_gain = 1 / (search_last - search_first) / search_current * 1e-12
  echo "search: code $&trial gain $&search_gain MHz/uA"
  let last_gain = search_gain
  let trials = trials + 1

  if search_gain >= 1
    if trial > above_code
      let above_code = trial
      let above_gain = search_gain
    end
  else
    if trial < below_code
      let below_code = trial
      let below_gain = search_gain
    end
  end
  if trial = 32
    let gain_centre = search_gain
  end
  if trial = 0
    let gain_zero = search_gain
    let predicted = floor(32 * (1 - 1 / gain_zero) / (1 / gain_centre - 1 / gain_zero) + 0.5)
    if predicted < 0
      let predicted = 0
    end
    if predicted > 63
      let predicted = 63
    end
    echo "search: line through codes 0 and 32 meets 1 MHz/uA at code $&predicted"
  end

  if below_code - above_code = 1
    let bracketed = 1
    break
  end
  if $?search_line_only
    if trials = 3
      break
    end
  end
  * the next code: 0 after 32, then the predicted code, kept inside the open bracket
  if trials = 1
    let trial = 0
  else
    let trial = predicted
    if trial < above_code + 1
      let trial = above_code + 1
    end
    if trial > below_code - 1
      let trial = below_code - 1
    end
  end

  * stop 3% and 100 ns past the second rise that the line predicts, and past that of code 32
  * for code 0, which runs faster
  let expected_period = 1 / gain_centre
  if trials > 1
    let expected_period = 1 / gain_zero + trial * (1 / gain_centre - 1 / gain_zero) / 32
  end
  let trial_stop = (1.55 * expected_period + 0.1) * 1e-6
end

* the closer of the two codes either side of 1 MHz/uA; without a bracket after 8 trials, the
* closer of those seen
setplot const
let code_found = above_code
let gain_found = above_gain
if above_code < 0
  let code_found = below_code
  let gain_found = below_gain
else
  if below_code < 64
    if abs(below_gain - 1) < abs(above_gain - 1)
      let code_found = below_code
      let gain_found = below_gain
    end
  end
end
if bracketed = 0
  if $?search_line_only
    let code_found = trial
    let gain_found = last_gain
  else
    echo "search: no code pair either side of 1 MHz/uA after 8 trials"
  end
end
echo "search_trials = $&trials"
echo "code = $&code_found"
echo "searched_gain_mhz_per_ua = $&gain_found"
.endc
