empico wake-up from power-down at 1 uA
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice

.control
alterparam clock_period = 1

* powered with en low, so the operating point is the settled power-down; en rises at 1 us and
* the record ends 11 us later, which holds a wake-up at the 5 us limit and the four steady
* periods that follow it
alterparam powered = 1
alterparam enable = 0
alterparam en_toggle = 1u
alterparam iph = 1u
reset
save fout en
tran 5n 12u 0 4n
wrdata wake_wave.txt v(fout) v(en)
.endc
.end
