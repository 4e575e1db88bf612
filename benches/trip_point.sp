empico_core latch trip point on a slow ramp, with its supply and temperature coefficients
* 0.1 uA moves each ramp by about 0.2 mV in a latch delay of 1 ns
.param iset=0.1u code=25 ramp=1u
.include benches/core_fixture.spice

.control
* points: the corner itself, 1.71 V, 1.89 V, -40 C and 85 C
let point = 0
while point < 5
  if point = 1
    alterparam vdd = 1.71
  end
  if point = 2
    alterparam vdd = 1.89
  end
  if point = 3
    alterparam vdd = $corner_text
  end
  reset

  * reset restores the corner's temperature, so the option follows it
  if point = 3
    option temp = -40
  end
  if point = 4
    option temp = 85
  end
  save q qb vdd xcore.ramp1 xcore.ramp2
  tran 2n 40u
  let qbn = v(qb)/v(vdd)
  let qn = v(q)/v(vdd)
  meas tran flip1 when qbn=0.5 fall=2 td=2.1u
  let window1 = flip1 - 200e-9
  meas tran vt_point max v(xcore.ramp1) from=$&window1 to=$&flip1
  if point = 0
    meas tran corner_supply find v(vdd) at=39u
    set corner_text = "$&corner_supply"
    meas tran flip2 when qn=0.5 fall=2 td=2.1u
    let window2 = flip2 - 200e-9
    meas tran vt2_v max v(xcore.ramp2) from=$&window2 to=$&flip2
    set vt2_text = "$&vt2_v"
    set vt_text = "$&vt_point"
  end
  if point = 1
    set vt_low_text = "$&vt_point"
  end
  if point = 2
    set vt_high_text = "$&vt_point"
  end
  if point = 3
    set vt_cold_text = "$&vt_point"
  end
  if point = 4
    set vt_hot_text = "$&vt_point"
  end
  let point = point + 1
end

let vt_v = $vt_text
let vt2_v = $vt2_text
let vt_mismatch_mv = (vt2_v - vt_v)*1e3
let dvt_dvdd = ($vt_high_text - $vt_low_text)/0.18
let dvt_dt_mv_per_k = ($vt_hot_text - $vt_cold_text)/125*1e3
echo "vt_v = $&vt_v"
echo "vt2_v = $&vt2_v"
echo "vt_mismatch_mv = $&vt_mismatch_mv"
echo "vt_1v71_v = $vt_low_text"
echo "vt_1v89_v = $vt_high_text"
echo "vt_cold_v = $vt_cold_text"
echo "vt_hot_v = $vt_hot_text"
echo "dvt_dvdd = $&dvt_dvdd"
echo "dvt_dt_mv_per_k = $&dvt_dt_mv_per_k"
.endc
.end
