empico period jitter estimate from the noise of the ramp current, the latch, Rz and the resets
.include benches/photodiode.spice

* mirror output held where the steering switch holds it; the noiseless sensor turns the output
* current into a voltage for .noise
.param iph_bench=1u
vdd vdd 0 {vdd} ac 1
xpd ipd 0 empico_photodiode iph={iph_bench}
xmirror vdd 0 ipd vdd iout empico_mirror
vprobe iout hold 0
vhold hold 0 1.05
hsense sense 0 vprobe 1e6

* ramp 1 of empico_core with its bank, sizes copied from it, where q stands for both q and
* reset1, which are low while the ramp charges and high while it is reset
vq q 0 0

* a long res_high_po holds bank and ramp at vbias, because .noise needs an operating point and
* the ramp has no DC path of its own, and its noise is left out of every sum
vbias bias 0 dc 0.8 ac 1
xbias bias bank 0 sky130_fd_pr__res_high_po w=0.35 l=300
iprobe_bank bank 0 dc 0 ac 0
iprobe_ramp ramp 0 dc 0 ac 0

* ramp node
xsteer ramp q iin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset ramp q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrecover ramp 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp-side NOR of the latch, with about the wiring and gates that qb carries in the drawn core
xnor_pq nor_mid q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnor_pr nor_out ramp nor_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.6 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnor_nr nor_out ramp 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xnor_nq nor_out q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cnor_out nor_out 0 30f

* rz
xrzn0 ramp vdd rzmid 0 sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzn1 ramp vdd rzmid 0 sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzn2 ramp vdd rzmid 0 sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzn3 ramp vdd rzmid 0 sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzp0 ramp 0 rzmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzp1 ramp 0 rzmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzp2 ramp 0 rzmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzp3 ramp 0 rzmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrz rzmid bank 0 sky130_fd_pr__res_high_po w=1.41 l=36

* bank at code 32, the trim groups folded into one on and one off group
xbankreset bank q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmain0 bank 0 sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xmain1 bank 0 sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xmain2 bank 0 sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xmain3 bank 0 sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xunit_on bank plate_on sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44 m=32
xswitch_on plate_on vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xunit_off bank plate_off sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44 m=31
xswitch_off plate_off 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=31

* rz devices at the trip point and the bank reset switch at 0 V alone, each fed by a current
* probe, for the 4kTR check
vcheck check_bias 0 0.8
icheck_poly check_poly 0 dc 0 ac 1
xcheck_poly check_poly check_bias 0 sky130_fd_pr__res_high_po w=1.41 l=36
icheck_nfet check_nfet 0 dc 0 ac 1
xcheck_nfet check_nfet vdd check_bias 0 sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
icheck_pfet check_pfet 0 dc 0 ac 1
xcheck_pfet check_pfet 0 check_bias vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
icheck_switch check_switch 0 dc 0 ac 1
xcheck_switch check_switch vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* a half period runs from a reset to a crossing and carries its own errors, so a period holds
* two of each, added in power:
* - the ramp current over the half period tau = 1/(2 I k) with k = 1 MHz/uA, which moves the
*   charge by the integral of S_i(f) (sin(pi f tau)/(pi f))^2 over f, from 10 Hz up
* - a voltage dv at the latch input at the crossing, the latch's own noise and that of rz, which
*   moves the crossing by dv C / I with C Vt = 0.5 pC at 1 MHz/uA
* - the charge q that the reset leaves on the bank and the ramp node, which moves it by q / I
* the noise of rz is read at the NOR output and divided by the NOR's DC gain, as the latch's own
* is, so the NOR's output pole (tens of MHz, far below the rz C pole of the ramp node) sets its
* bandwidth inside the 100 Hz to 10 GHz that .noise integrates.
* rz_ramp_node_mv is the noise of rz on the ramp node itself over the same span, and the bound
* figures use it in place of rz_noise_mv.
* the reset term is kT C of the bank and the ramp node together, the charge that is left when
* both switches open.
.control
set latch_devices = ( .m.xnor_pq.msky130_fd_pr__pfet_01v8_lvt .m.xnor_pr.msky130_fd_pr__pfet_01v8_lvt .m.xnor_nr.msky130_fd_pr__nfet_01v8_lvt .m.xnor_nq.msky130_fd_pr__nfet_01v8 )
set rz_devices = ( _r.xrz.rbody _r.xrz.rhead .m.xrzn0.msky130_fd_pr__nfet_01v8 .m.xrzn1.msky130_fd_pr__nfet_01v8 .m.xrzn2.msky130_fd_pr__nfet_01v8 .m.xrzn3.msky130_fd_pr__nfet_01v8 .m.xrzp0.msky130_fd_pr__pfet_01v8_lvt .m.xrzp1.msky130_fd_pr__pfet_01v8_lvt .m.xrzp2.msky130_fd_pr__pfet_01v8_lvt .m.xrzp3.msky130_fd_pr__pfet_01v8_lvt )
set bias_devices = ( _r.xbias.rbody _r.xbias.rhead )

* trip point, the ramp swept through the bias resistor and rz
dc vbias 0.5 1.1 0.001
let outn = v(nor_out)/v(vdd)
meas dc trip when outn=0.5 fall=1
let supply = v(vdd)[0]
set trip_text = "$&trip"
set supply_text = "$&supply"
echo "latch_trip_v = $trip_text"
alter vbias dc = $trip_text
alter vcheck dc = $trip_text

* 4kTR check
let kelvin_now = @r.xcheck_poly.rbody[temp] + 273.15
set kelvin_text = "$&kelvin_now"
foreach kind poly nfet pfet switch
  noise v(check_{$kind}) icheck_{$kind} lin 2 1meg 2meg
  setplot previous
  let impedance = onoise_spectrum[0]/inoise_spectrum[0]
  let ratio = onoise_spectrum[0]^2/(4*boltz*$kelvin_text*impedance)
  echo "check_{$kind}_noise_ratio = $&ratio"
  setplot const
end

* latch and rz at the crossing
noise v(nor_out) vbias dec 20 100 10g 1
set integrated = $curplot
setplot previous
let gain = onoise_spectrum[0]/inoise_spectrum[0]
set gain_text = "$&gain"
setplot $integrated
let latch_variance = 0
foreach device $latch_devices
  let latch_variance = latch_variance + onoise_total{$device}^2
end
let rz_variance = 0
foreach device $rz_devices
  let rz_variance = rz_variance + onoise_total{$device}^2
end
let latch_noise_mv = sqrt(latch_variance)/$gain_text*1e3
let rz_noise_mv = sqrt(rz_variance)/$gain_text*1e3
echo "latch_gain = $gain_text"
echo "latch_noise_mv = $&latch_noise_mv"
echo "rz_noise_mv = $&rz_noise_mv"
set latch_text = "$&latch_noise_mv"
set rz_text = "$&rz_noise_mv"
setplot const

noise v(ramp) vbias dec 20 100 10g 1
let rz_variance = 0
foreach device $rz_devices
  let rz_variance = rz_variance + onoise_total{$device}^2
end
let rz_ramp_node_mv = sqrt(rz_variance)*1e3
echo "rz_ramp_node_mv = $&rz_ramp_node_mv"
set rz_node_text = "$&rz_ramp_node_mv"
setplot const

* reset: capacitance of the bank and of the ramp node, each with the other held by its switch
alter vq dc = $supply_text
alter vbias dc = 0
alter vdd acmag = 0
alter vbias acmag = 0
alter iprobe_bank acmag = 1
ac lin 1 10meg 10meg
let capacitance = abs(imag(1/v(bank)))/(2*pi*real(frequency))
set bank_c_text = "$&capacitance"
alter iprobe_bank acmag = 0
alter iprobe_ramp acmag = 1
ac lin 1 10meg 10meg
let capacitance = abs(imag(1/v(ramp)))/(2*pi*real(frequency))
set ramp_c_text = "$&capacitance"
setplot const
let bank_capacitance_pf = $bank_c_text*1e12
let ramp_capacitance_pf = $ramp_c_text*1e12
let reset_charge = sqrt(boltz*$kelvin_text*($bank_c_text + $ramp_c_text))
let reset_charge_fc = reset_charge*1e15
echo "bank_capacitance_pf = $&bank_capacitance_pf"
echo "ramp_capacitance_pf = $&ramp_capacitance_pf"
echo "reset_charge_fc = $&reset_charge_fc"
set charge_text = "$&reset_charge"

* each current
foreach point 0.1 1 10
  alterparam iph_bench = {$point}u
  reset
  noise v(sense) vdd dec 40 10 1g
  setplot previous
  let density = (onoise_spectrum/1e6)^2
  let tau = 0.5u / $point
  let window = (sin(pi*frequency*tau)/(pi*frequency))^2
  let product = density*window
  let points = length(frequency)
  let steps = frequency[1,points-1] - frequency[0,points-2]
  let areas = 0.5*(product[1,points-1] + product[0,points-2])*steps
  let charge_variance = mean(areas)*(points - 1)
  let current = $point*1u
  let volts_to_seconds = 0.5e-12/(current*$trip_text)
  let input_ps = sqrt(2*charge_variance)/current*1e12
  let latch_ps = sqrt(2)*$latch_text*1e-3*volts_to_seconds*1e12
  let rz_ps = sqrt(2)*$rz_text*1e-3*volts_to_seconds*1e12
  let reset_ps = sqrt(2)*$charge_text/current*1e12
  let jitter_ps = sqrt(input_ps^2 + latch_ps^2 + rz_ps^2 + reset_ps^2)
  let jitter_ppm = jitter_ps*1e-6*$point*1e6
  let rz_node_ps = sqrt(2)*$rz_node_text*1e-3*volts_to_seconds*1e12
  let bound_ps = sqrt(input_ps^2 + latch_ps^2 + rz_node_ps^2 + reset_ps^2)
  if $point = 0.1
    set label = "0p1ua"
  else
    set label = "{$point}ua"
  end
  echo "input_jitter_{$label}_ps = $&input_ps"
  echo "latch_jitter_{$label}_ps = $&latch_ps"
  echo "rz_jitter_{$label}_ps = $&rz_ps"
  echo "reset_jitter_{$label}_ps = $&reset_ps"
  echo "period_jitter_{$label}_ps = $&jitter_ps"
  echo "period_jitter_{$label}_ppm = $&jitter_ppm"
  echo "rz_ramp_node_jitter_{$label}_ps = $&rz_node_ps"
  echo "period_jitter_bound_{$label}_ps = $&bound_ps"
  setplot const
end
.endc
.end
