* empico_cal in Icarus around the model; the reset, start and photocurrent sources, the model
* card and stop_time come from the header, and the run ends once done has been high for 100 ns
vsupply vdd 0 {vdd}
nconverter vdd 0 ipd trim0 trim1 trim2 trim3 trim4 trim5 fout empico_model

* 50 MHz clock straight into its bridge
* The bridge draws no current, and an RC on the clock added half again to the time points.
vclock clock 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)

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
save trim0 trim1 trim2 trim3 trim4 trim5 done_late
stop when v(done_late) > 0.9
tran 10n $&stop_time
let last = length(time) - 1
let run_us = time[last]*1e6
echo "run_us = $&run_us"
foreach bit 0 1 2 3 4 5
  let level = v(trim{$bit})[last]
  echo "trim{$bit}_v = $&level"
end
.endc
