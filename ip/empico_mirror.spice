.subckt empico_mirror vdd vss iin iout

* mirror pair, 8 x 20/3 a side: at w/l 53 gm/id moves least between 0.1 and 10 uA, and
* 480 um2 a side holds the offset-driven ratio change near 0.1% at tt while the input pole stays near 2 us
xmirror_in0 drain_in iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_in1 drain_in iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_in2 drain_in iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_in3 drain_in iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_in4 drain_in iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_in5 drain_in iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_in6 drain_in iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_in7 drain_in iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_out0 drain_out iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_out1 drain_out iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_out2 drain_out iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_out3 drain_out iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_out4 drain_out iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_out5 drain_out iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_out6 drain_out iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_out7 drain_out iin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascodes, 50/1 a side: vdsat under 0.1 V at 10 uA, inside the 0.4 V left at 1.3 V and 1.71 V
xcascode_in0 iin cascode_gate drain_in vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcascode_in1 iin cascode_gate drain_in vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcascode_out0 iout cascode_gate drain_out vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcascode_out1 iout cascode_gate drain_out vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* cascode gate from a 1/10 replica (16/3) of the input current, turned round by the 10/2 nfet
* pair, which stays saturated down to the 0.18 V the sink sees at 10 uA and ss_cold
* the 0.6/6 diode runs at 50 times the cascode current density, so the mirror pair keeps
* 80 to 120 mV across it at 0.1 uA and 0.3 to 0.4 V at 10 uA
xreplica replica iin vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink_diode replica replica vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink cascode_gate replica vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias cascode_gate cascode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends empico_mirror
