empico gain drift with the 27 C, 1.8 V trim code held
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice

* run conditions, read back before the search moves them
vrun_supply run_supply 0 {vdd}
brun_temp run_temp 0 v=temper
rrun_temp run_temp 0 1meg

.control
save run_supply run_temp
tran 1n 2n 0 2n
meas tran run_vdd find v(run_supply) at=1n
meas tran run_temperature find v(run_temp) at=1n
set run_vdd_text = "$&run_vdd"
set run_temp_text = "$&run_temperature"
alterparam vdd = 1.8
set search_temp = 27
* a code either side of the closest moves the held gain, not its drift
set search_line_only
.endc

.include benches/search.ctl

.control
unset search_temp
unset search_line_only
alterparam vdd = $run_vdd_text
alterparam code = $&code_found
alterparam iph = 1u
reset
option temp = $run_temp_text

* first whole period from the powered start, as in the search, with room for a held gain 25%
* below the reference
let held_stop = (2.2 / gain_found + 0.2) * 1e-6
tran 10n $&held_stop 0 2n
meas tran drift_first when v(fout)=0.9 rise=1 td=100n
meas tran drift_last when v(fout)=0.9 rise=2 td=100n
meas tran drift_current avg i(v.xpd.vprobe) from=$&drift_first to=$&drift_last
let gain = 1 / (drift_last - drift_first) / drift_current * 1e-12
let change = 100 * (gain / gain_found - 1)
let magnitude = abs(change)
echo "reference_gain_mhz_per_ua = $&gain_found"
echo "held_gain_mhz_per_ua = $&gain"
echo "drift_signed_pct = $&change"
echo "drift_pct = $&magnitude"
.endc
.end
