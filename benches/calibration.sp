empico calibration at 27 C and 1.8 V: trim code from a search on the transistors
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice
.include benches/search.ctl

* empico_cal and the model are not built yet, so the code is the transistor search's
.control
echo "code_source: transistor search at 1 uA, not empico_cal"
echo "gain_mhz_per_ua = $&gain_found"
echo "code = $&code_found"
echo "untrimmed_gain_mhz_per_ua = $&gain_centre"
.endc
.end
