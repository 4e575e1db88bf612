empico supply current at 10 uA
.include benches/photodiode.spice
.include ip/empico.spice
.include benches/whole_circuit.spice

.control
alterparam clock_period = 1
save fout vsupply#branch
alterparam iph = 10u
reset
tran 2n 7u 0 0.2n
meas tran supply_first when v(fout)=0.9 rise=1 td=4u
meas tran supply_last when v(fout)=0.9 rise=21 td=4u
meas tran supply_average avg i(vsupply) from=$&supply_first to=$&supply_last
let idd = -supply_average * 1e6
echo "idd_ua = $&idd"
.endc
.end
