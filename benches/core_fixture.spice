* core fixture shared by the core benches; the bench sets iset, code and ramp
* powered=1 starts with the supply, the input and the code already up and the kick released
.param powered=0

* trapezoidal integration rang from step to step in the current of the reset switch's copy,
* and the default truncation tolerance moved the residual dead time at ss_cold by 0.07 ns
.options method=gear trtol=1
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

* supply ramp through a source resistance
vsupply vdd_source 0 pwl(0 {powered*vdd} {ramp} {vdd})
rsupply vdd_source vdd 1

* bench current mirror feeding iin through a zero-volt probe
iref bias 0 pwl(0 {powered*iset} {ramp} {iset})
xdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout mirror bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe mirror iin 0
cwire_iin iin 0 10f

* kick held until the supply is up, then released with a finite edge
vkick kick_source 0 pwl(0 0 {ramp} {(1-powered)*vdd} {2*ramp} {(1-powered)*vdd} {2*ramp+2n} 0)
rkick kick_source kick 10k

* trim pins from inverters, levels inverted ahead of them
vcode0 code0 0 pwl(0 {powered*(1-bit0)*vdd} {ramp} {(1-bit0)*vdd})
vcode1 code1 0 pwl(0 {powered*(1-bit1)*vdd} {ramp} {(1-bit1)*vdd})
vcode2 code2 0 pwl(0 {powered*(1-bit2)*vdd} {ramp} {(1-bit2)*vdd})
vcode3 code3 0 pwl(0 {powered*(1-bit3)*vdd} {ramp} {(1-bit3)*vdd})
vcode4 code4 0 pwl(0 {powered*(1-bit4)*vdd} {ramp} {(1-bit4)*vdd})
vcode5 code5 0 pwl(0 {powered*(1-bit5)*vdd} {ramp} {(1-bit5)*vdd})
xdrive0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
xdrive1 code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
xdrive2 code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
xdrive3 code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
xdrive4 code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
xdrive5 code5 0 0 vdd vdd trim5 sky130_fd_sc_hd__inv_1

* en on the supply: the core runs
xcore vdd 0 iin kick trim0 trim1 trim2 trim3 trim4 trim5 vdd q qb empico_core

* output buffer input and wire on q
xloadn qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_q q 0 2f
