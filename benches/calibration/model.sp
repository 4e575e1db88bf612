* the model alone at the reads that the calibration lists in reads, codes and currents (uA), over
* whole periods of fout
.param iph=1u code=32

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xpd ipd 0 empico_photodiode iph={iph}
nconverter vdd 0 ipd trim0 trim1 trim2 trim3 trim4 trim5 fout empico_model
cload fout 0 5f
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
vtrim0 trim0 0 {bit0*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim2 trim2 0 {bit2*vdd}
vtrim3 trim3 0 {bit3*vdd}
vtrim4 trim4 0 {bit4*vdd}
vtrim5 trim5 0 {bit5*vdd}

.control
pre_osdi empico.osdi
let index = 1
while index <= $#reads
  set code_now = $codes[$&index]
  set read_now = $reads[$&index]
  alterparam code = $code_now
  let current = $currents[$&index] * 1u
  alterparam iph = $&current
  reset
  save fout vdd v.xpd.vprobe#branch
  let nominal = 1 / (current * 1e12)
  let stop = 5 * nominal
  let largest_step = nominal / 200
  tran $&largest_step $&stop 0 $&largest_step
  let level = v(fout)/v(vdd)
  meas tran read_first when level=0.5 rise=2
  meas tran read_last when level=0.5 rise=4
  meas tran read_current avg i(v.xpd.vprobe) from=$&read_first to=$&read_last
  let gain = 2 / (read_last - read_first) / read_current * 1e-12
  echo "model_gain_$read_now = $&gain"
  echo "model_current_$read_now = $&read_current"
  let index = index + 1
end
.endc
