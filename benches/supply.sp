empico supply current at 0.1, 1 and 10 uA
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice

.control
alterparam clock_period = 1

* The start is powered, because after a supply ramp the kick's timer still draws about 0.2 uA
* at 4 to 6 us.
alterparam powered = 1

* 10 uA over four whole periods once the ramps have settled for 200 ns, with what the mirror's
* branches, the core and the buffer draw beside the two legs; the mirror is extracted, so its
* devices are renumbered and cannot be probed one by one
alterparam iph = 10u
reset
save fout vsupply#branch v.xpd.vprobe#branch
tran 2n 1u 0 0.2n
meas tran supply_first when v(fout)=0.9 rise=1 td=200n
meas tran supply_last when v(fout)=0.9 rise=5 td=200n
meas tran supply_average avg i(vsupply) from=$&supply_first to=$&supply_last
meas tran input_average avg i(v.xpd.vprobe) from=$&supply_first to=$&supply_last
let idd = -supply_average*1e6
let input_ua = input_average*1e6
let beside_legs_ua = idd - 2*input_ua
set high_text = "$&idd $&input_ua $&beside_legs_ua"

* 1 uA and 0.1 uA, over the first whole period
alterparam iph = 1u
reset
save fout vsupply#branch
tran 5n 1.9u 0 2n
meas tran mid_first when v(fout)=0.9 rise=1 td=100n
meas tran mid_last when v(fout)=0.9 rise=2 td=100n
meas tran mid_average avg i(vsupply) from=$&mid_first to=$&mid_last
let idd_1ua = -mid_average*1e6
set mid_text = "$&idd_1ua"

alterparam iph = 0.1u
reset
save fout vsupply#branch
tran 20n 19u 0 2n
meas tran low_first when v(fout)=0.9 rise=1 td=100n
meas tran low_last when v(fout)=0.9 rise=2 td=100n
meas tran low_average avg i(vsupply) from=$&low_first to=$&low_last
let idd_0p1ua = -low_average*1e6

set low_text = "$&idd_0p1ua"

* 1 nA with en high, over the first whole period, to set beside the current with en low that
* the off_supply bench prints; the period is about 1.1 ms at tt and 1.3 ms at ss, so the step
* is long between the flips
alterparam iph = 1n
reset
save fout vsupply#branch
tran 1u 2.6m 0 1u
meas tran dark_first when v(fout)=0.9 rise=1 td=100n
meas tran dark_last when v(fout)=0.9 rise=2 td=100n
meas tran dark_average avg i(vsupply) from=$&dark_first to=$&dark_last
let idd_1na = -dark_average*1e6

compose high values $high_text
let idd = high[0]
let input_ua = high[1]
let beside_legs_ua = high[2]
let idd_1ua = $mid_text
echo "idd_ua = $&idd"
echo "input_ua = $&input_ua"
echo "beside_legs_ua = $&beside_legs_ua"
echo "idd_1ua_ua = $&idd_1ua"
let idd_0p1ua = $low_text
echo "idd_0p1ua_ua = $&idd_0p1ua"
echo "idd_1na_ua = $&idd_1na"
.endc
.end
