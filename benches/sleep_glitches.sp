empico output when en falls at four phases of a period, at 1 uA
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice

.control
alterparam clock_period = 1
alterparam powered = 1
alterparam iph = 1u

* one period after the first microsecond, with en high throughout
reset
save fout vdd
tran 2n 3.5u 0 1n
meas tran supply_level find v(vdd) at=1u
let half = supply_level/2
meas tran rise_first when v(fout)=$&half rise=1 td=1u
meas tran fall_first when v(fout)=$&half fall=1 td=$&rise_first
meas tran rise_next when v(fout)=$&half rise=1 td=$&fall_first
let high_time = fall_first - rise_first
let low_time = rise_next - fall_first

* en falls 2% into and 2% before the end of each half period, and each record runs 1.5 us on
let phase0 = rise_first + 0.02*high_time
let phase1 = fall_first - 0.02*high_time
let phase2 = fall_first + 0.02*low_time
let phase3 = rise_next - 0.02*low_time
set phase0 = "$&phase0"
let stop0 = phase0 + 1.5u
set stop0 = "$&stop0"
set phase1 = "$&phase1"
let stop1 = phase1 + 1.5u
set stop1 = "$&stop1"
set phase2 = "$&phase2"
let stop2 = phase2 + 1.5u
set stop2 = "$&stop2"
set phase3 = "$&phase3"
let stop3 = phase3 + 1.5u
set stop3 = "$&stop3"
set period_text = "$&high_time $&low_time"
echo "$period_text" > sleep_period.txt

alterparam en_toggle = $phase0
reset
save fout en
tran 1n $stop0 0 0.5n
wrdata sleep_wave_0.txt v(fout) v(en)

alterparam en_toggle = $phase1
reset
save fout en
tran 1n $stop1 0 0.5n
wrdata sleep_wave_1.txt v(fout) v(en)

alterparam en_toggle = $phase2
reset
save fout en
tran 1n $stop2 0 0.5n
wrdata sleep_wave_2.txt v(fout) v(en)

alterparam en_toggle = $phase3
reset
save fout en
tran 1n $stop3 0 0.5n
wrdata sleep_wave_3.txt v(fout) v(en)

compose times values $period_text
let high_ns = times[0]*1e9
let low_ns = times[1]*1e9
echo "high_time_ns = $&high_ns"
echo "low_time_ns = $&low_ns"
.endc
.end
