empico conversion gain at 1 uA with the searched trim code
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice
.include benches/search.ctl

* The gain is read again with the calibration clock running, over the first whole period from
* the powered start, as in the search. The clock's edges make up most of the cost, so the clock
* starts 0.15 of a period before the first rise of fout, and the run stops 3% and 50 ns past
* the second.
.control
alterparam clock_period = 20n
let clock_start = 0.35e-6 / gain_found
set clock_text = "$&clock_start"
alterparam clock_delay = $clock_text
alterparam code = $&code_found
alterparam iph = 1u
reset
let read_stop = (1.55 / gain_found + 0.05) * 1e-6
tran 10n $&read_stop 0 2n
meas tran gain_first when v(fout)=0.9 rise=1 td=100n
meas tran gain_last when v(fout)=0.9 rise=2 td=100n
meas tran gain_current avg i(v.xpd.vprobe) from=$&gain_first to=$&gain_last
let gain = 1 / (gain_last - gain_first) / gain_current * 1e-12
echo "gain_mhz_per_ua = $&gain"
echo "trim_code = $&code_found"
.endc
.end
