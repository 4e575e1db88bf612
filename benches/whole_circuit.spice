* whole-circuit fixture shared by the row benches
.param iph=1u code=32 ramp=1u clock_period=20n clock_delay=10n powered=0 enable=1 en_toggle=1

* trapezoidal integration stalled on the clock edges at 10 uA, gear did not
* With the default truncation tolerance and a 2 ns maximum step, the gain read over one period
* was up to 0.3% high, and over three periods 0.1% high at tt and 0.3% at ss_cold. trtol=1 holds
* it within 0.02% for a tenth more time.
.options method=gear trtol=1
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

* supplies with source resistance: empico alone on vdd, the logic on vlogic
* powered=1 starts with the supplies, the input and the code already up
vsupply vdd_source 0 dc {vdd} pwl(0 {powered*vdd} {ramp} {vdd})
rsupply vdd_source vdd 1
vlogic_source vlogic_in 0 pwl(0 {powered*vdd} {ramp} {vdd})
rlogic vlogic_in vlogic 1

* photodiode and converter
xpd ipd 0 empico_photodiode iph={iph}
xdut vdd 0 ipd trim0 trim1 trim2 trim3 trim4 trim5 en fout empico

* powered start
* The latch is set with ramp 1 charging from 0 V, because an operating point leaves it
* metastable. The 2 pF input node starts settled, at its operating point. With powered=0 every
* level is 0 V, where the supply ramp starts anyway.
.ic v(xdut.q)=0 v(xdut.qb)={powered*vdd} v(xdut.xcore.ramp1)=0 v(xdut.xcore.ramp2)=0
+ v(xdut.xcore.bank1)=0 v(xdut.xcore.bank2)=0

* trim pins from logic drivers, levels inverted ahead of the inverters
* each source has 1 kohm of output resistance; stiff sources on the cells' gates stalled the
* timestep during the supply ramp
vcode0 code_source0 0 pwl(0 {powered*(1-bit0)*vdd} {ramp} {(1-bit0)*vdd})
rcode0 code_source0 code0 1k
vcode1 code_source1 0 pwl(0 {powered*(1-bit1)*vdd} {ramp} {(1-bit1)*vdd})
rcode1 code_source1 code1 1k
vcode2 code_source2 0 pwl(0 {powered*(1-bit2)*vdd} {ramp} {(1-bit2)*vdd})
rcode2 code_source2 code2 1k
vcode3 code_source3 0 pwl(0 {powered*(1-bit3)*vdd} {ramp} {(1-bit3)*vdd})
rcode3 code_source3 code3 1k
vcode4 code_source4 0 pwl(0 {powered*(1-bit4)*vdd} {ramp} {(1-bit4)*vdd})
rcode4 code_source4 code4 1k
vcode5 code_source5 0 pwl(0 {powered*(1-bit5)*vdd} {ramp} {(1-bit5)*vdd})
rcode5 code_source5 code5 1k
xdrive0 code0 0 0 vlogic vlogic trim0 sky130_fd_sc_hd__inv_1
xdrive1 code1 0 0 vlogic vlogic trim1 sky130_fd_sc_hd__inv_1
xdrive2 code2 0 0 vlogic vlogic trim2 sky130_fd_sc_hd__inv_1
xdrive3 code3 0 0 vlogic vlogic trim3 sky130_fd_sc_hd__inv_1
xdrive4 code4 0 0 vlogic vlogic trim4 sky130_fd_sc_hd__inv_1
xdrive5 code5 0 0 vlogic vlogic trim5 sky130_fd_sc_hd__inv_1

* en from a logic driver like the trim pins: level enable from the start, the other level from
* en_toggle on (a bench that keeps en sets en_toggle far beyond its run)
ven en_source 0 pwl(0 {powered*(1-enable)*vdd} {ramp} {(1-enable)*vdd} {en_toggle} {(1-enable)*vdd}
+ {en_toggle+0.2n} {enable*vdd})
ren en_source en_code 1k
xdrive_en en_code 0 0 vlogic vlogic en sky130_fd_sc_hd__inv_1

* 50 MHz calibration clock and the first synchroniser flip-flop on fout
* a bench that holds the clock sets clock_period far beyond its run, which leaves it high
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 0.5n 0.5n {clock_period/2-0.5n} {clock_period})
rclock clock_source clock_in 1k
xclock clock_in 0 0 vlogic vlogic clock sky130_fd_sc_hd__clkbuf_2
vreset reset_source 0 0
rreset reset_source reset_in 1k
xreset reset_in 0 0 vlogic vlogic reset_n sky130_fd_sc_hd__inv_1
xsync clock fout reset_n 0 0 vlogic vlogic sync sky130_fd_sc_hd__dfrtp_1
