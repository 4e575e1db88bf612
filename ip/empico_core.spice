.subckt empico_core vdd vss iin kick trim0 trim1 trim2 trim3 trim4 trim5 en q qb

* steering switches
xsteer1 ramp1 q iin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer2 ramp2 qb iin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp resets
xreset1 ramp1 reset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset2 ramp2 reset2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank resets
* each bank behind rz has its own switch on the same reset, because a bank drained through rz
* kept part of its charge at high current and lifted the gain
xbankreset1 bank1 reset1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbankreset2 bank2 reset2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset drivers
* the drivers and the detector hang on buffered copies of q and qb, which keeps the latch fast
xqdn qdb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqdp qdb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqdbn qd qdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqdbp qd qdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbdn1 qbdb qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbdp1 qbdb qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbdn2 qbd qbdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbdp2 qbd qbdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* each reset is the far output high and the near output low, so it acts only on a settled
* flip; the far output arrives through one inverter, so the reset lets go before the steering
* switch turns on
xqfn qf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqfp qf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbfn qbf qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbfp qbf qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdrv1pa reset1mid qf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdrv1pb reset1 qbd reset1mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdrv1na reset1 qf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdrv1nb reset1 qbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdrv2pa reset2mid qbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdrv2pb reset2 qd reset2mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdrv2na reset2 qbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdrv2nb reset2 qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick hold on ramp 2
xhold ramp2 kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp banks
* rz leads the latch input by rz*c to cancel the latch delay; its triode nfets and lvt pfets
* follow the transistor corner as that delay does, and the poly sets the rest
xrzn1_0 ramp1 vdd rzmid1 vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzn1_1 ramp1 vdd rzmid1 vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzn1_2 ramp1 vdd rzmid1 vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzn1_3 ramp1 vdd rzmid1 vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzp1_0 ramp1 vss rzmid1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzp1_1 ramp1 vss rzmid1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzp1_2 ramp1 vss rzmid1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzp1_3 ramp1 vss rzmid1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzn2_0 ramp2 vdd rzmid2 vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzn2_1 ramp2 vdd rzmid2 vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzn2_2 ramp2 vdd rzmid2 vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzn2_3 ramp2 vdd rzmid2 vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.5 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xrzp2_0 ramp2 vss rzmid2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzp2_1 ramp2 vss rzmid2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzp2_2 ramp2 vss rzmid2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzp2_3 ramp2 vss rzmid2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrz1 rzmid1 bank1 vss sky130_fd_pr__res_high_po w=1.41 l=36
xrz2 rzmid2 bank2 vss sky130_fd_pr__res_high_po w=1.41 l=36
* main plates leave the trim range 3% to spare at its tightest ends, code 0 at ff, 85 C,
* 1.89 V with passives high and code 63 at ss, -40 C, 1.71 V with passives low
xcmain1_0 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcmain1_1 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcmain1_2 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcmain1_3 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcmain2_0 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcmain2_1 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcmain2_2 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcmain2_3 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65

* begin generated trim arrays (scripts/trim_array.py), do not edit by hand
* ramp 1 trim array
xtcap1_0_0 bank1 plate1_0_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_0_0 plate1_0_0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_1_0 bank1 plate1_1_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_1_0 plate1_1_0 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_1_1 bank1 plate1_1_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_1_1 plate1_1_1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_2_0 bank1 plate1_2_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_2_0 plate1_2_0 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_2_1 bank1 plate1_2_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_2_1 plate1_2_1 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_2_2 bank1 plate1_2_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_2_2 plate1_2_2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_2_3 bank1 plate1_2_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_2_3 plate1_2_3 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_3_0 bank1 plate1_3_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_3_0 plate1_3_0 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_3_1 bank1 plate1_3_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_3_1 plate1_3_1 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_3_2 bank1 plate1_3_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_3_2 plate1_3_2 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_3_3 bank1 plate1_3_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_3_3 plate1_3_3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_3_4 bank1 plate1_3_4 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_3_4 plate1_3_4 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_3_5 bank1 plate1_3_5 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_3_5 plate1_3_5 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_3_6 bank1 plate1_3_6 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_3_6 plate1_3_6 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_3_7 bank1 plate1_3_7 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_3_7 plate1_3_7 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_0 bank1 plate1_4_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_0 plate1_4_0 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_1 bank1 plate1_4_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_1 plate1_4_1 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_2 bank1 plate1_4_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_2 plate1_4_2 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_3 bank1 plate1_4_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_3 plate1_4_3 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_4 bank1 plate1_4_4 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_4 plate1_4_4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_5 bank1 plate1_4_5 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_5 plate1_4_5 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_6 bank1 plate1_4_6 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_6 plate1_4_6 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_7 bank1 plate1_4_7 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_7 plate1_4_7 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_8 bank1 plate1_4_8 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_8 plate1_4_8 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_9 bank1 plate1_4_9 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_9 plate1_4_9 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_10 bank1 plate1_4_10 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_10 plate1_4_10 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_11 bank1 plate1_4_11 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_11 plate1_4_11 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_12 bank1 plate1_4_12 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_12 plate1_4_12 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_13 bank1 plate1_4_13 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_13 plate1_4_13 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_14 bank1 plate1_4_14 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_14 plate1_4_14 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_4_15 bank1 plate1_4_15 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_4_15 plate1_4_15 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_0 bank1 plate1_5_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_0 plate1_5_0 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_1 bank1 plate1_5_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_1 plate1_5_1 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_2 bank1 plate1_5_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_2 plate1_5_2 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_3 bank1 plate1_5_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_3 plate1_5_3 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_4 bank1 plate1_5_4 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_4 plate1_5_4 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_5 bank1 plate1_5_5 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_5 plate1_5_5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_6 bank1 plate1_5_6 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_6 plate1_5_6 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_7 bank1 plate1_5_7 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_7 plate1_5_7 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_8 bank1 plate1_5_8 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_8 plate1_5_8 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_9 bank1 plate1_5_9 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_9 plate1_5_9 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_10 bank1 plate1_5_10 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_10 plate1_5_10 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_11 bank1 plate1_5_11 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_11 plate1_5_11 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_12 bank1 plate1_5_12 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_12 plate1_5_12 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_13 bank1 plate1_5_13 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_13 plate1_5_13 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_14 bank1 plate1_5_14 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_14 plate1_5_14 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_15 bank1 plate1_5_15 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_15 plate1_5_15 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_16 bank1 plate1_5_16 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_16 plate1_5_16 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_17 bank1 plate1_5_17 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_17 plate1_5_17 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_18 bank1 plate1_5_18 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_18 plate1_5_18 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_19 bank1 plate1_5_19 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_19 plate1_5_19 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_20 bank1 plate1_5_20 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_20 plate1_5_20 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_21 bank1 plate1_5_21 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_21 plate1_5_21 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_22 bank1 plate1_5_22 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_22 plate1_5_22 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_23 bank1 plate1_5_23 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_23 plate1_5_23 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_24 bank1 plate1_5_24 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_24 plate1_5_24 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_25 bank1 plate1_5_25 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_25 plate1_5_25 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_26 bank1 plate1_5_26 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_26 plate1_5_26 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_27 bank1 plate1_5_27 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_27 plate1_5_27 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_28 bank1 plate1_5_28 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_28 plate1_5_28 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_29 bank1 plate1_5_29 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_29 plate1_5_29 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_30 bank1 plate1_5_30 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_30 plate1_5_30 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap1_5_31 bank1 plate1_5_31 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw1_5_31 plate1_5_31 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ramp 2 trim array
xtcap2_0_0 bank2 plate2_0_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_0_0 plate2_0_0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_1_0 bank2 plate2_1_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_1_0 plate2_1_0 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_1_1 bank2 plate2_1_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_1_1 plate2_1_1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_2_0 bank2 plate2_2_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_2_0 plate2_2_0 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_2_1 bank2 plate2_2_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_2_1 plate2_2_1 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_2_2 bank2 plate2_2_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_2_2 plate2_2_2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_2_3 bank2 plate2_2_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_2_3 plate2_2_3 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_3_0 bank2 plate2_3_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_3_0 plate2_3_0 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_3_1 bank2 plate2_3_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_3_1 plate2_3_1 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_3_2 bank2 plate2_3_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_3_2 plate2_3_2 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_3_3 bank2 plate2_3_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_3_3 plate2_3_3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_3_4 bank2 plate2_3_4 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_3_4 plate2_3_4 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_3_5 bank2 plate2_3_5 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_3_5 plate2_3_5 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_3_6 bank2 plate2_3_6 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_3_6 plate2_3_6 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_3_7 bank2 plate2_3_7 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_3_7 plate2_3_7 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_0 bank2 plate2_4_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_0 plate2_4_0 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_1 bank2 plate2_4_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_1 plate2_4_1 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_2 bank2 plate2_4_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_2 plate2_4_2 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_3 bank2 plate2_4_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_3 plate2_4_3 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_4 bank2 plate2_4_4 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_4 plate2_4_4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_5 bank2 plate2_4_5 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_5 plate2_4_5 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_6 bank2 plate2_4_6 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_6 plate2_4_6 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_7 bank2 plate2_4_7 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_7 plate2_4_7 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_8 bank2 plate2_4_8 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_8 plate2_4_8 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_9 bank2 plate2_4_9 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_9 plate2_4_9 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_10 bank2 plate2_4_10 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_10 plate2_4_10 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_11 bank2 plate2_4_11 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_11 plate2_4_11 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_12 bank2 plate2_4_12 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_12 plate2_4_12 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_13 bank2 plate2_4_13 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_13 plate2_4_13 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_14 bank2 plate2_4_14 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_14 plate2_4_14 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_4_15 bank2 plate2_4_15 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_4_15 plate2_4_15 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_0 bank2 plate2_5_0 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_0 plate2_5_0 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_1 bank2 plate2_5_1 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_1 plate2_5_1 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_2 bank2 plate2_5_2 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_2 plate2_5_2 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_3 bank2 plate2_5_3 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_3 plate2_5_3 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_4 bank2 plate2_5_4 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_4 plate2_5_4 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_5 bank2 plate2_5_5 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_5 plate2_5_5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_6 bank2 plate2_5_6 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_6 plate2_5_6 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_7 bank2 plate2_5_7 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_7 plate2_5_7 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_8 bank2 plate2_5_8 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_8 plate2_5_8 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_9 bank2 plate2_5_9 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_9 plate2_5_9 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_10 bank2 plate2_5_10 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_10 plate2_5_10 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_11 bank2 plate2_5_11 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_11 plate2_5_11 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_12 bank2 plate2_5_12 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_12 plate2_5_12 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_13 bank2 plate2_5_13 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_13 plate2_5_13 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_14 bank2 plate2_5_14 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_14 plate2_5_14 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_15 bank2 plate2_5_15 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_15 plate2_5_15 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_16 bank2 plate2_5_16 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_16 plate2_5_16 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_17 bank2 plate2_5_17 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_17 plate2_5_17 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_18 bank2 plate2_5_18 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_18 plate2_5_18 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_19 bank2 plate2_5_19 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_19 plate2_5_19 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_20 bank2 plate2_5_20 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_20 plate2_5_20 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_21 bank2 plate2_5_21 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_21 plate2_5_21 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_22 bank2 plate2_5_22 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_22 plate2_5_22 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_23 bank2 plate2_5_23 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_23 plate2_5_23 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_24 bank2 plate2_5_24 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_24 plate2_5_24 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_25 bank2 plate2_5_25 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_25 plate2_5_25 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_26 bank2 plate2_5_26 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_26 plate2_5_26 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_27 bank2 plate2_5_27 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_27 plate2_5_27 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_28 bank2 plate2_5_28 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_28 plate2_5_28 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_29 bank2 plate2_5_29 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_29 plate2_5_29 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_30 bank2 plate2_5_30 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_30 plate2_5_30 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap2_5_31 bank2 plate2_5_31 sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xtsw2_5_31 plate2_5_31 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* end generated trim arrays

* latch, ramp 1 side
* lvt pull-up keeps overdrive on both sides of the trip point over supply and temperature
* both ramp-side devices are small together, which bounds the class-a current of a ramp
* resting near the trip point and keeps the trip point a ratio of two strong-inversion devices;
* the cross-coupled pfet is narrow, because the ramp-side pfet in series sets the pull-up and a
* wide one only loaded the other output
xqbpq qbmid q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xqbpr qb ramp1 qbmid vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.6 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqbnr qb ramp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xqbnq qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch, ramp 2 side
xqpq qmid qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xqpr q ramp2 qmid vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.6 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqnr q ramp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xqnq q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy of the output buffer's input on qb
xqbdn qbdummy qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbdp qbdummy qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dead-state detector
* the long pfet sits next to det, so its channel charge cannot dump onto det when the short
* input pair opens, and det rises only when q and qb both stay low for tens of ns
xdetp1 detupper qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetp2 detlower qbd detupper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetlim det vss detlower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetn1 det qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetn2 det qbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetcap det vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* recovery latch
* det acts on the core only through logic, and the weak pfet holds det high once it passes
* the inverter's threshold, so a recovery runs until q is fully high; a detector that acted
* on the ramps directly settled where its pull-down matched the input current
xdetinvp detb det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetinvn detb det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdethold det detb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* recovery stretch
* stretch rises at once with det and falls through the long nfet in 20 to 50 ns, so the
* action outlasts det until both banks behind rz are discharged
xstretchset stretch detb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstretchdrain stretch vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstretchcap stretch vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* stretchb is a nor of stretch and sleep, so power-down acts through the same devices as a
* recovery; the series pfets are twice as wide, which keeps the inverter's pull-up
xstretchinvp stretchbmid stretch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstretchsleepp stretchb sleep stretchbmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstretchinvn stretchb stretch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstretchsleepn stretchb sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrecp recover stretchb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrecn recover stretchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
* en low cuts the mirror's output at once, so the ramps stop where they are and only a flip
* already under way completes; sleep rises through the long pfet some 100 to 250 ns later, and
* the recovery action then holds both ramps and banks discharged and the latch with q high; the
* wait is longer than any fout pulse that counts as a glitch, so a latch that has just flipped
* keeps its state for 20 ns at least before it is set; en high clears sleep at once through the
* short nfet
xsleepn sleep en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsleepp sleep en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsleepcap sleep vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* recovery action
* both banks are reset and qb is held low, so the latch leaves with q high and ramp 2 charging
xdetr1 ramp1 recover vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetr2 ramp2 recover vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetqb qb recover vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matching drain load on q
xdetqd q vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends empico_core
