empico period jitter estimate from the noise of the ramp current and of the latch input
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

* the ramp-side NOR of the latch, sizes as in empico_core, with q low as while ramp 1 charges and
* about the wiring and gates that qb carries in the drawn core
vlatch_in latch_in 0 dc 0.8 ac 1
xlatch_pq latch_mid 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_pr latch_out latch_in latch_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.6 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlatch_nr latch_out latch_in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xlatch_nq latch_out 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
clatch_out latch_out 0 30f

* Each half period integrates the current for tau = 1/(2 I k) with k = 1 MHz/uA, so the charge
* varies by the integral of S_i(f) (sin(pi f tau)/(pi f))^2 over f, and the period, two
* independent halves, by sqrt(2) times that over I, from 10 Hz up. The latch adds its
* input-referred noise, the output noise over the DC gain, once at each of the two crossings of a
* period, turned into time by the ramp's slope I Vt / (0.5 pC) at 1 MHz/uA.
.control
* latch input noise at its trip point
dc vlatch_in 0.5 1.1 0.001
let outn = v(latch_out)/v(vdd)
meas dc trip when outn=0.5 fall=1
set trip_text = "$&trip"
alter vlatch_in dc = $trip_text
noise v(latch_out) vlatch_in dec 20 100 10g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let latch_noise_mv = onoise_total/noise1.gain*1e3
echo "latch_trip_v = $trip_text"
echo "latch_noise_mv = $&latch_noise_mv"
set latch_text = "$&latch_noise_mv"
setplot const

set spectrum_index = 3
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
  let current = $point*1u
  let crossing_s = $latch_text*1e-3*0.5e-12/(current*$trip_text)
  let input_ps = sqrt(2*charge_variance)/current*1e12
  let latch_ps = sqrt(2)*crossing_s*1e12
  let jitter_ps = sqrt(input_ps^2 + latch_ps^2)
  let jitter_ppm = jitter_ps*1e-6*$point*1e6
  if $point = 0.1
    echo "input_jitter_0p1ua_ps = $&input_ps"
    echo "latch_jitter_0p1ua_ps = $&latch_ps"
    echo "period_jitter_0p1ua_ps = $&jitter_ps"
    echo "period_jitter_0p1ua_ppm = $&jitter_ppm"
  else
    echo "input_jitter_{$point}ua_ps = $&input_ps"
    echo "latch_jitter_{$point}ua_ps = $&latch_ps"
    echo "period_jitter_{$point}ua_ps = $&jitter_ps"
    echo "period_jitter_{$point}ua_ppm = $&jitter_ppm"
  end
  let next_index = $spectrum_index + 2
  set spectrum_index = "$&next_index"
  setplot const
end
.endc
.end
