empico linearity from 0.1 to 20 uA with the searched trim code
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice

* the search leaves the synchroniser clock held and the start powered for every point
.include benches/search.ctl

.control
setplot const
compose currents values 0.1u 0.2u 0.5u 1u 2u 3u 5u 10u 15u 20u
compose periods values 1 1 2 3 3 3 3 3 3 3
alterparam code = $&code_found
echo "" > linearity_points.txt

* Each point starts powered, and its first rise of fout comes half a period in. Rises in the
* first 200 ns are skipped, because the ramps take a few periods to settle at the highest
* currents: at 20 uA the gain over the first period read 3% low and over the second 0.1% low.
let index = 0
while index < length(currents)
  let current = currents[index]
  let count = periods[index]
  let nominal = 1 / (current * 1e12)
  let first_rise = 1 + floor(200n / nominal)
  let last_rise = first_rise + count

  * room for a gain down to 0.83 MHz/uA
  let stop = 1.2 * (last_rise - 0.5) * nominal
  let step = stop / 4000
  let largest_step = 2n
  if current > 1u
    let largest_step = 2n * 1u / current
  end
  alterparam iph = $&current
  reset
  tran $&step $&stop 0 $&largest_step
  meas tran point_first when v(fout)=0.9 rise=$&first_rise
  meas tran point_last when v(fout)=0.9 rise=$&last_rise
  meas tran point_current avg i(v.xpd.vprobe) from=$&point_first to=$&point_last
  let frequency = count / (point_last - point_first)
  let current_ua = point_current * 1e6
  let frequency_mhz = frequency * 1e-6
  echo "$&current_ua $&frequency_mhz" >> linearity_points.txt
  echo "point: $&current_ua uA $&frequency_mhz MHz"
  let index = index + 1
end

* dark current: the photodiode leakage at zero photocurrent, from an operating point
* because a transient of microseconds sees the 2 pF input node still settling
alterparam iph = 0
reset
op
let dark_na = i(v.xpd.vprobe) * 1e9
echo "dark_current_na = $&dark_na"
.endc
.end
