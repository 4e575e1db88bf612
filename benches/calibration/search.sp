* empico_cal in Icarus around the model at 1 uA: reset released at 100 ns, start at 1 us; the
* run ends once done has been high for 1 us, or at 400 us
.param iph=1u

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xpd ipd 0 empico_photodiode iph={iph}
nconverter vdd 0 ipd trim0 trim1 trim2 trim3 trim4 trim5 fout empico_model
cload fout 0 5f

* 50 MHz clock, reset and start with real edges
vclock clock_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rclock clock_source clock 1k
cclock clock 0 5f
vreset reset_source 0 pwl(0 0 100n 0 101n {vdd})
rreset reset_source reset_n 1k
vstart start_source 0 pwl(0 0 1u 0 1.001u {vdd})
rstart start_source start 1k

* An input between in_low and in_high reaches Icarus as x, and a step from 0 to x is a
* posedge, so the bridge's two thresholds are equal.
abridge_in [clock reset_n start fout] [clock_logic reset_logic start_logic fout_logic] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
acal [clock_logic reset_logic start_logic fout_logic]
+ [trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic busy_logic done_logic
+ stalled_logic] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["empico_cal"]
abridge_out [trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic busy_logic
+ done_logic stalled_logic] [code5 code4 code3 code2 code1 code0 busy done stalled] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

* trim pins through the logic's output resistance
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k
rtrim3 code3 trim3 1k
rtrim4 code4 trim4 1k
rtrim5 code5 trim5 1k

* done through 100 ns, so the run stops on settled trim pins
rdone_late done done_late 100k
cdone_late done_late 0 1p

.control
pre_osdi empico.osdi
save trim0 trim1 trim2 trim3 trim4 trim5 done stalled done_late vdd_source v.xpd.vprobe#branch
stop when v(done_late) > 0.9
tran 10n 400u
let last = length(time) - 1
let search_done = v(done)[last]/v(vdd_source)[0]
let search_stalled = v(stalled)[last]/v(vdd_source)[0]
let search_us = time[last]*1e6
let search_end = time[last]
meas tran search_current avg i(v.xpd.vprobe) from=1u to=$&search_end
echo "search_done = $&search_done"
echo "search_stalled = $&search_stalled"
echo "search_us = $&search_us"
echo "search_current = $&search_current"
foreach bit 0 1 2 3 4 5
  let level = v(trim{$bit})[last]
  echo "trim{$bit}_v = $&level"
end
.endc
