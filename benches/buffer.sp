empico_buffer delay and edges at the flip-flop's D pin
.param rise_edge=2.5n fall_edge=10n drive=5k

vsupply vdd 0 {vdd}

* q from the latch
* The source's edges copy the slope of the extracted core's q through mid-supply at 1 and 10 uA (tt): it
* rises by 20% of the supply in 0.4 to 0.5 ns, and falls by about 10% a nanosecond where the
* ramp-side nfet starts the fall. 5 kohm stands for the latch's output resistance, between
* its nfet pull-down and its two pfets in series.
vq q_source 0 pwl(0 0 20n 0 {20n+rise_edge} {vdd} 100n {vdd} {100n+fall_edge} 0)
rq q_source q {drive}
vprobe q in 0
xdut vdd 0 in fout empico_buffer

* synchroniser flip-flop and its wire, clock held low so that the master latch is open to D
cwire fout 0 5f
vclock clock 0 0
vreset reset_n 0 {vdd}
xsync clock fout reset_n 0 0 vdd vdd sync sky130_fd_sc_hd__dfrtp_1

.control
save in fout vdd vprobe#branch
tran 1p 200n
let input = v(in)/v(vdd)
let output = v(fout)/v(vdd)

meas tran delay_rise trig input val=0.5 rise=1 targ output val=0.5 rise=1
meas tran delay_fall trig input val=0.5 fall=1 targ output val=0.5 fall=1
meas tran out_rise trig output val=0.1 rise=1 targ output val=0.9 rise=1
meas tran out_fall trig output val=0.9 fall=1 targ output val=0.1 fall=1

* charge drawn through the whole rising edge, so the input's Miller charge is counted
meas tran charge_in integ vprobe#branch from=15n to=90n
meas tran swing avg v(vdd) from=15n to=90n

let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
let transition_rise_ps = out_rise*1e12
let transition_fall_ps = out_fall*1e12
let transition = out_rise
if out_fall > out_rise
  let transition = out_fall
end
let transition_ns = transition*1e9
let input_ff = abs(charge_in)/swing*1e15
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "transition_rise_ps = $&transition_rise_ps"
echo "transition_fall_ps = $&transition_fall_ps"
echo "transition_ns = $&transition_ns"
echo "input_ff = $&input_ff"
.endc
.end
