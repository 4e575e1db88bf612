empico_core latch trip point on a slow ramp
.param iset=0.1u code=25 ramp=1u
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

* supply ramp through a source resistance
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 1

* bench current mirror feeding iin through a zero-volt probe
* 0.1 uA moves each ramp by about 0.2 mV in a latch delay of 1 ns
iref bias 0 pwl(0 0 {ramp} {iset})
xdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout mirror bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe mirror iin 0
cwire_iin iin 0 10f

* kick held until the supply is up, then released with a finite edge
vkick kick_source 0 pwl(0 0 {ramp} {vdd} {2*ramp} {vdd} {2*ramp+2n} 0)
rkick kick_source kick 10k

* trim pins from inverters, levels inverted ahead of them
vcode0 code0 0 pwl(0 0 {ramp} {(1-bit0)*vdd})
vcode1 code1 0 pwl(0 0 {ramp} {(1-bit1)*vdd})
vcode2 code2 0 pwl(0 0 {ramp} {(1-bit2)*vdd})
vcode3 code3 0 pwl(0 0 {ramp} {(1-bit3)*vdd})
vcode4 code4 0 pwl(0 0 {ramp} {(1-bit4)*vdd})
vcode5 code5 0 pwl(0 0 {ramp} {(1-bit5)*vdd})
xdrive0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
xdrive1 code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
xdrive2 code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
xdrive3 code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
xdrive4 code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
xdrive5 code5 0 0 vdd vdd trim5 sky130_fd_sc_hd__inv_1

xcore vdd 0 iin kick trim0 trim1 trim2 trim3 trim4 trim5 q qb empico_core
* output buffer input and wire on q
xloadn qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_q q 0 2f

.control
save q qb vdd xcore.ramp1 xcore.ramp2
tran 2n 40u
let qbn = v(qb)/v(vdd)
let qn = v(q)/v(vdd)
meas tran flip1 when qbn=0.5 fall=2 td=2.1u
let window1 = flip1 - 200e-9
meas tran vt_v max v(xcore.ramp1) from=$&window1 to=$&flip1
meas tran flip2 when qn=0.5 fall=2 td=2.1u
let window2 = flip2 - 200e-9
meas tran vt2_v max v(xcore.ramp2) from=$&window2 to=$&flip2
let vt_mismatch_mv = (vt2_v - vt_v)*1e3
echo "vt_v = $&vt_v"
echo "vt2_v = $&vt2_v"
echo "vt_mismatch_mv = $&vt_mismatch_mv"
.endc
.end
