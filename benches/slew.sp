* rrgm testbench: slewing current against Vcm with the output held at VDD/2

.param vdd=3.3

vsup vdd 0 {vdd}
vgnd vss 0 0

* common mode and a differential input of +400 mV, then -400 mV
vcm cm 0 0
vdp inp cm 200m
vdn cm inn 200m

* output held at mid-supply; biasn and biasp left open
vout out 0 {vdd/2}

xdut vdd vss inp inn out biasn biasp rrgm

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep at vd of +400 mV, then -400 mV
dc vcm 0 3.3 0.01
let iout_pos = i(vout)
alter vdp dc = -200m
alter vdn dc = -200m
dc vcm 0 3.3 0.01
let iout_neg = i(vout)

* slewing current out of the output pin in uA, for each sign of vd
let slew_pos_ua = dc1.iout_pos * 1e6
let slew_neg_ua = iout_neg * 1e6
let vcm_v = v(cm)
wrdata slew.txt vcm_v slew_pos_ua slew_neg_ua
meas dc slew_pos_vcm1p65_ua find slew_pos_ua at=1.65
meas dc slew_neg_vcm1p65_ua find slew_neg_ua at=1.65
.endc

.end
