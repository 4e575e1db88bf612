.subckt empico_mirror vdd vss iin en iout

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
xcascode_out0 output cascode_gate drain_out vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcascode_out1 output cascode_gate drain_out vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* cascode gate from a 1/10 replica (16/3) of the input current, turned round by the 10/2 nfet
* pair, which stays saturated down to the 0.18 V the sink sees at 10 uA and ss_cold
* the 0.6/6 diode runs at 50 times the cascode current density, so the mirror pair keeps
* 80 to 120 mV across it at 0.1 uA and 0.3 to 0.4 V at 10 uA
xreplica replica_top iin vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink_diode replica replica vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink cascode_gate replica vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias cascode_gate cascode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78

* power-down, en low
* the clamp holds iin, and with it the photodiode, at zero bias and takes the photocurrent
* from vss; 4/1 keeps iin within 20 mV of vss at 10 uA, and its length keeps its leakage in
* normal operation far below the 1 nA that moves the gain at 0.1 uA by 1%
xclamp iin enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* with iin at vss the mirror devices are fully on: the cascode gate taken to vdd blocks the input
* leg, and it is pulled up by en directly, ahead of the clamp, which comes one inverter later
xcascode_off cascode_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the replica's gate is iin too, so its leg is opened; the switch sits below the replica, at
* the sink diode's half a volt, where the replica keeps over 1 V across it and stays saturated
xreplica_cut replica_top en replica vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* smallest inverter for the clamp's gate
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wake-up
* iin leaves the clamp at vss and is charged to its operating point through the input leg, some
* 6 pF by 0.8 V, which the output leg would copy into the ramps as a burst of short periods; while
* en is low and for about 0.5 us after en rises the output leg's current is steered to vss, so
* the output devices already sit at their operating point when it turns to iout; en falling
* steers it away again within a few gate delays
* 4/0.15 drops 23 mV at 10 uA and ss_cold, out of the 0.4 V that the output keeps at 1.3 V and
* 1.71 V; the dump only has to hold the leg's settled current, and its length keeps its leakage
* out of iout small against the 1 nA that is 1% at 0.1 uA (with the clamp and the dump added the
* mirror_ratio bench at ff_hot moved from 0.026 to 0.071%)
xoutput_switch iout readyb output vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump output readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the timer charges through two long pfets in series and is cleared at once through the short
* nfet; a single 0.42/20 pfet stops ngspice at ss (its model's Pclm turns negative), so the
* length is made of two 0.42/8, the geometry of the core's detector pfet
xwaken wake enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwakep0 wake enb wakemid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwakep1 wakemid enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwakecap wake vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xreadybn readyb wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreadybp readyb wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* layout dummies, one at each end of both rows of the pair, every terminal on vdd so they carry nothing
xdummy0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends empico_mirror
