empico_core trim step at 1 uA over all 64 codes
.param iset=1u code=0 ramp=0.2u
.include benches/core_fixture.spice

* each code starts powered with ramp 1 about to charge from 0 V, because an operating point
* leaves the latch metastable
.ic v(q)=0 v(qb)={vdd} v(xcore.ramp1)=0 v(xcore.ramp2)=0 v(xcore.bank1)=0 v(xcore.bank2)=0

* with the default truncation tolerance the latch flips landed a nanosecond or two off, which
* moved a gain read over a few periods by a tenth of a percent
.options trtol=1

* The ramp capacitance, and with it the period times the current, is close to the sum of a
* fixed part and one part for each set bit. The codes 0, 1, 2, 4, 8, 16 and 32 give the part of
* each bit, which predicts all 64 gains. The codes either side of the three largest predicted
* steps, of the top bit's step (31 to 32) and code 63 are then simulated, and the largest step
* between simulated neighbours is the figure. Coupling between the plates of units that are
* off makes the bits add up to more than all of them together, by about 1.5% of the period at
* code 63, so the prediction only chooses which codes to simulate.
.control
setplot const
let simulated = vector(64) * 0
let reciprocal = vector(64) * 0
let codes = vector(16) * 0
let first_codes = 8

* fixed part, bit weights and the top bit's step
let index = 0
while index < 7
  if index = 0
    let codes[index] = 0
  else
    let codes[index] = 2^(index - 1)
  end
  let index = index + 1
end
let codes[7] = 31

alterparam powered = 1
let index = 0
let measured = 0
let phase = 0
while index < first_codes
  let code = codes[index]
  if simulated[code] = 0
    alterparam code = $&code
    reset
    save q vprobe#branch

    * two whole periods from the first rise of q, half a period in; code 63 needs 3.3 us
    tran 10n 3.6u 0 1n
    meas tran step_first when v(q)=0.9 rise=1 td=100n
    meas tran step_last when v(q)=0.9 rise=3 td=100n
    meas tran step_current avg i(vprobe) from=$&step_first to=$&step_last
    let code_gain = 2 / (step_last - step_first) / step_current * 1e-12
    let reciprocal[code] = 1 / code_gain
    let simulated[code] = 1
    let measured = measured + 1
    echo "gain: code $&code $&code_gain MHz/uA (simulated)"
  end
  let index = index + 1

  * once the weights are in, predict every code and queue the three largest steps and code 63
  if index = first_codes
    if phase = 0
      setplot const
      let phase = 1
      let predicted = vector(64) * 0
      let code = 0
      while code < 64
        let sum = reciprocal[0]
        let bit = 0
        while bit < 6
          let weight = 2^bit
          if floor(code / weight) - 2 * floor(code / (2 * weight)) = 1
            let sum = sum + reciprocal[weight] - reciprocal[0]
          end
          let bit = bit + 1
        end
        let predicted[code] = sum
        let code = code + 1
      end

      let predicted_step = vector(63) * 0
      let code = 0
      while code < 63
        let predicted_step[code] = 100 * abs(1 - predicted[code] / predicted[code + 1])
        let code = code + 1
      end
      let predicted_largest = 0
      let predicted_code = 0
      let pick = 0
      while pick < 3
        let largest = -1
        let largest_code = 0
        let code = 0
        while code < 63
          if predicted_step[code] > largest
            let largest = predicted_step[code]
            let largest_code = code
          end
          let code = code + 1
        end
        if pick = 0
          let predicted_largest = largest
          let predicted_code = largest_code
        end
        echo "predicted step: code $&largest_code to next $&largest %"
        let codes[first_codes] = largest_code
        let codes[first_codes + 1] = largest_code + 1
        let first_codes = first_codes + 2
        let predicted_step[largest_code] = -1
        let pick = pick + 1
      end
      let codes[first_codes] = 63
      let first_codes = first_codes + 1
    end
  end
end

* largest step between simulated neighbours, and the prediction's error where both exist
let largest = 0
let worst_code = 0
let prediction_error = 0
let code = 0
while code < 63
  if simulated[code] = 1
    if simulated[code + 1] = 1
      let step = 100 * (1 - reciprocal[code] / reciprocal[code + 1])
      if abs(step) > largest
        let largest = abs(step)
        let worst_code = code
      end
    end
  end
  let code = code + 1
end
let code = 0
while code < 64
  if simulated[code] = 1
    let error = 100 * abs(predicted[code] / reciprocal[code] - 1)
    if error > prediction_error
      let prediction_error = error
    end
  end
  let code = code + 1
end
let span = 100 * (1 - reciprocal[0] / reciprocal[63])
echo "simulated_codes = $&measured"
echo "predicted_max_step_pct = $&predicted_largest"
echo "predicted_max_step_code = $&predicted_code"
echo "prediction_error_pct = $&prediction_error"
echo "max_step_pct = $&largest"
echo "max_step_code = $&worst_code"
echo "span_pct = $&span"
.endc
.end
