empico start-up on a 10 us supply ramp at 1 uA
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice

.control
alterparam clock_period = 1
save fout vdd_source xdut.q
alterparam ramp = 10u
alterparam iph = 1u
reset

* the record ends 12 us after the supply reaches 1.71 V, which holds a start-up at the 5 us limit
* and the four steady periods that follow it
* With the fixture's truncation tolerance a 4 ns maximum step moved the delay by 1 ns at most
* against a 2 ns step, at tt, ss_cold and ff_hot, in three quarters of the time.
tran 10n 22u 0 4n
meas tran supply_end find v(vdd_source) at=22u
let instant = 10u * 1.71 / supply_end
meas tran state_q find v(xdut.q) at=$&instant
echo "$&supply_end $&instant" > startup_instant.txt
wrdata startup_wave.txt v(fout)
let instant_us = instant * 1e6
echo "supply_instant_us = $&instant_us"
echo "state_q_v = $&state_q"
.endc
.end
