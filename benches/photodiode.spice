* photodiode bench model
.subckt empico_photodiode ipd vss iph=1u

* zero-volt probe: i(v.xNAME.vprobe) is the current entering ipd, photocurrent plus
* junction leakage, and is the input current of every figure
vprobe ipd cathode 0

* pw2nd junction of 2.0 pF at the 0.86 V it sits at with 1 uA at tt, all of it as area
* the kit's sidewall term stalled the timestep once the photocurrent forward biased the
* junction of an unpowered mirror, and it would add only 6.5 fF for a 45.6 um square
xjunction vss cathode sky130_fd_pr__diode_pw2nd_05v5 area=2087 perim=0

iphoto cathode vss {iph}
.ends empico_photodiode
