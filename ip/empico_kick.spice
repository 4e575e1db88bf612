.subckt empico_kick vdd vss kick

* supply delay, about 1.5 us
* six 90 um strips of 0.35 um high-resistance poly, about 510 kohm in all
xrdelay0 vdd delay0 vss sky130_fd_pr__res_high_po w=0.35 l=90
xrdelay1 delay0 delay1 vss sky130_fd_pr__res_high_po w=0.35 l=90
xrdelay2 delay1 delay2 vss sky130_fd_pr__res_high_po w=0.35 l=90
xrdelay3 delay2 delay3 vss sky130_fd_pr__res_high_po w=0.35 l=90
xrdelay4 delay3 delay4 vss sky130_fd_pr__res_high_po w=0.35 l=90
xrdelay5 delay4 timer vss sky130_fd_pr__res_high_po w=0.35 l=90
xcdelay0 timer vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdelay1 timer vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdelay2 timer vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* release gate
* strong pull-up holds the gate high until the timer is within a pfet threshold of vdd
xmgatep gate timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgaten gate timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level release
* this pfet_01v8 overcomes the latch's nfet only once vdd is well above the pfet
* threshold, which sets the release level independently of the ramp rate
xmrelease kickb gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* kick latch
* skewed so that it powers up with kick high at any ramp rate: strong pull-up and
* weak pull-down on kick, weak pull-up on kickb
xmkickp kick kickb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkickn kick kickb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkickbp kickb kick vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkickbn kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckick vdd kick sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xckickb kickb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends empico_kick
