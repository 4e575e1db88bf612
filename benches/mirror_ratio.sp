empico_mirror ratio against input current and output voltage
.include benches/photodiode.spice

.param iph_bench=1u
vdd vdd 0 {vdd}
xpd ipd 0 empico_photodiode iph={iph_bench}
xmirror vdd 0 ipd vdd iout empico_mirror
vprobe iout hold 0
vhold hold 0 1.05

.control
set noaskquit
save vprobe#branch v.xpd.vprobe#branch vdd#branch ipd

* reference ratio at 1 uA and 1.05 V
alterparam iph_bench=1u
reset
op
let ratio = i(vprobe)/i(v.xpd.vprobe)
set ratio_reference = "$&ratio"

* worst ratio change over the grid, sign kept
set worst = 0
foreach current 0.1u 1u 10u
  alterparam iph_bench=$current
  reset
  dc vhold 0.8 1.3 0.05
  let change = (i(vprobe)/i(v.xpd.vprobe)/$ratio_reference - 1)*100
  let high = vecmax(change)
  let low = vecmin(change)
  let previous = $worst
  if abs(high) > abs(previous)
    set worst = "$&high"
  end
  let previous = $worst
  if abs(low) > abs(previous)
    set worst = "$&low"
  end
end

* headroom and replica current at 10 uA
alterparam iph_bench=10u
reset
op
let input_voltage = v(ipd)
let replica = (-i(vdd) - i(v.xpd.vprobe) - i(vprobe))/i(v.xpd.vprobe)*100
set input_voltage_10ua = "$&input_voltage"
set replica_percent = "$&replica"

* dark current
alterparam iph_bench=0
reset
op
let dark_current_na = i(v.xpd.vprobe)*1e9

let ratio_1ua = $ratio_reference
let ratio_change_signed_pct = $worst
let ratio_change_pct = abs(ratio_change_signed_pct)
let iin_v_10ua = $input_voltage_10ua
let replica_pct = $replica_percent
echo "ratio_1ua = $&ratio_1ua"
echo "ratio_change_pct = $&ratio_change_pct"
echo "ratio_change_signed_pct = $&ratio_change_signed_pct"
echo "iin_v_10ua = $&iin_v_10ua"
echo "replica_pct = $&replica_pct"
echo "dark_current_na = $&dark_current_na"
.endc
.end
