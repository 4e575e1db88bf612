empico conversion gain at 1 uA with the searched trim code
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice
.include benches/search.ctl

* the gain is read again with the calibration clock running, over the first whole period from
* the powered start, as in the search
.control
alterparam clock_period = 20n
alterparam code = $&code_found
alterparam iph = 1u
reset
let read_stop = (1.65 / gain_found + 0.2) * 1e-6
tran 10n $&read_stop 0 2n
meas tran gain_first when v(fout)=0.9 rise=1 td=100n
meas tran gain_last when v(fout)=0.9 rise=2 td=100n
meas tran gain_current avg i(v.xpd.vprobe) from=$&gain_first to=$&gain_last
let gain = 1 / (gain_last - gain_first) / gain_current * 1e-12
echo "gain_mhz_per_ua = $&gain"
echo "trim_code = $&code_found"
.endc
.end
