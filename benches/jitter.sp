empico period jitter estimate from the noise of the current that charges the ramps
.include benches/photodiode.spice

* mirror output held where the steering switch holds it; the noiseless sensor turns the output
* current into a voltage for .noise
.param iph_bench=1u
vdd vdd 0 {vdd} ac 1
xpd ipd 0 empico_photodiode iph={iph_bench}
xmirror vdd 0 ipd iout empico_mirror
vprobe iout hold 0
vhold hold 0 1.05
hsense sense 0 vprobe 1e6

* Each half period integrates the current for tau = 1/(2 I k) with k = 1 MHz/uA, so the charge
* varies by the integral of S_i(f) (sin(pi f tau)/(pi f))^2 over f, and the period, two
* independent halves, by sqrt(2) times that over I, from 10 Hz up. The latch's own input noise
* is not included.
.control
set spectrum_index = 1
foreach point 0.1 1 10
  alterparam iph_bench = {$point}u
  reset
  noise v(sense) vdd dec 40 10 1g
  setplot noise$spectrum_index
  let density = (onoise_spectrum/1e6)^2
  let tau = 0.5u / $point
  let window = (sin(pi*frequency*tau)/(pi*frequency))^2
  let product = density*window
  let points = length(frequency)
  let steps = frequency[1,points-1] - frequency[0,points-2]
  let areas = 0.5*(product[1,points-1] + product[0,points-2])*steps
  let charge_variance = mean(areas)*(points - 1)
  let jitter_ps = sqrt(2*charge_variance)/($point*1u)*1e12
  let jitter_ppm = jitter_ps*1e-6*$point*1e6
  if $point = 0.1
    echo "period_jitter_0p1ua_ps = $&jitter_ps"
    echo "period_jitter_0p1ua_ppm = $&jitter_ppm"
  else
    echo "period_jitter_{$point}ua_ps = $&jitter_ps"
    echo "period_jitter_{$point}ua_ppm = $&jitter_ppm"
  end
  let next_index = $spectrum_index + 2
  set spectrum_index = "$&next_index"
  setplot const
end
.endc
.end
