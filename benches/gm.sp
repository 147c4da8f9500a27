* rrgm testbench: gm against Vcm with the output held at VDD/2

.param vdd=3.3

vsup vdd 0 {vdd}
vgnd vss 0 0

* common mode and a differential step of +5 mV, then -5 mV
vcm cm 0 0
vdp inp cm 2.5m
vdn cm inn 2.5m

* output held at mid-supply; biasn and biasp left open
vout out 0 {vdd/2}

xdut vdd vss inp inn out biasn biasp rrgm

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep at vd of +5 mV, then -5 mV
dc vcm 0 3.3 0.01
let iout_pos = i(vout)
alter vdp dc = -2.5m
alter vdn dc = -2.5m
dc vcm 0 3.3 0.01
let iout_neg = i(vout)

* differential transconductance in uS, current out of the output pin
let gm_us = (dc1.iout_pos - iout_neg) / 10m * 1e6
let vcm_v = v(cm)
wrdata gm.txt vcm_v gm_us
meas dc gm_vcm0p5_us find gm_us at=0.5
meas dc gm_vcm1p65_us find gm_us at=1.65
meas dc gm_vcm2p8_us find gm_us at=2.8
.endc

.end
