empico trim range at 1 uA, codes 0 and 63
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice

.control
alterparam clock_period = 1
alterparam powered = 1
save fout v.xpd.vprobe#branch
let gain_code0 = 0
let gain_code63 = 0
alterparam iph = 1u

* two whole periods from the first rise of fout, which comes half a period after the powered
* start
alterparam code = 0
reset
tran 10n 3u 0 2n
meas tran low_first when v(fout)=0.9 rise=1 td=100n
meas tran low_last when v(fout)=0.9 rise=3 td=100n
meas tran low_current avg i(v.xpd.vprobe) from=$&low_first to=$&low_last
let gain_code0 = 2 / (low_last - low_first) / low_current * 1e-12

* code 63 runs longer because its period reaches 1.4 us at the slow corner
alterparam code = 63
reset
tran 10n 4.6u 0 2n
meas tran high_first when v(fout)=0.9 rise=1 td=100n
meas tran high_last when v(fout)=0.9 rise=3 td=100n
meas tran high_current avg i(v.xpd.vprobe) from=$&high_first to=$&high_last
let gain_code63 = 2 / (high_last - high_first) / high_current * 1e-12

let top = 100 * (gain_code0 - 1)
let bottom = 100 * (1 - gain_code63)
echo "gain_code0_mhz_per_ua = $&gain_code0"
echo "gain_code63_mhz_per_ua = $&gain_code63"
echo "top_pct = $&top"
echo "bottom_pct = $&bottom"
.endc
.end
