empico power-up kick on a supply ramp at 1 uA
.include benches/photodiode.spice
.include ip/empico.spice

.param ramp=10u iph=1u
.param tstop={1.71/vdd*ramp + 12u}

* supply ramp from zero through a source resistance
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 1

xpd ipd 0 empico_photodiode iph={iph}
xdut vdd 0 ipd trim0 trim1 trim2 trim3 trim4 trim5 en fout empico

* trim pins at the centre code 32, inputs inverted ahead of the drivers
vcode_high code_high 0 pwl(0 0 {ramp} {vdd})
xdrive0 code_high 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
xdrive1 code_high 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
xdrive2 code_high 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
xdrive3 code_high 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
xdrive4 code_high 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
xdrive5 0 0 0 vdd vdd trim5 sky130_fd_sc_hd__inv_1

* en high from a driver like the trim pins
xdrive_en 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* synchroniser flip-flop on fout, clock held low
xclock vdd 0 0 vdd vdd clock sky130_fd_sc_hd__inv_1
xsync clock fout vdd 0 0 vdd vdd sync sky130_fd_sc_hd__dfrtp_1

* the step grows with the ramp so that the 1 ms ramp stays short; the tight truncation
* tolerance keeps a coarse step from parking the core's latch at mid-rail
.option trtol=1 reltol=1e-4
.tran {max(2n, ramp/5000)} {tstop}

.control
save vdd_source fout xdut.q xdut.kick
run

* the 1.71 V instant is taken from the source, never from the pin
let supply = @vsupply[pwl][3]
let ramp_time = @vsupply[pwl][2]
let instant = ramp_time * 1.71 / supply
let kick_level = 0.3 * supply
let half = supply / 2

meas tran state_q find v(xdut.q) at=$&instant
meas tran kick_at_instant find v(xdut.kick) at=$&instant

* kick falls once; a missing edge leaves the sentinel in place
let release = -1
meas tran release when v(xdut.kick)=$&kick_level fall=last
let edge = -1
meas tran edge when v(fout)=$&half rise=1 from=$&instant

if release < 0
  echo "kick_ramps: kick never fell below 0.3 vdd"
  let kick_release_us = 1e6
  let q_at_release = 0
else
  let kick_release_us = (release - instant) * 1e6
  meas tran q_at_release find v(xdut.q) at=$&release
end
if edge < 0
  echo "kick_ramps: no fout rising edge after the 1.71 V instant"
  let first_edge_us = 1e6
else
  let first_edge_us = (edge - instant) * 1e6
end
let ramp_us = ramp_time * 1e6
echo "ramp_us = $&ramp_us"
echo "state_q = $&state_q"
echo "kick_at_instant = $&kick_at_instant"
echo "kick_release_us = $&kick_release_us"
echo "q_at_release = $&q_at_release"
echo "first_edge_us = $&first_edge_us"
.endc
.end
