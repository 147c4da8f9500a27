* rrin testbench: gm against Vcm with the folding nodes held

.include ../cells/sky130/rrcomp.params.spice
.param vdd=3.3 vfp=2.7 vfn=0.6

vsup vdd 0 {vdd}
vgnd vss 0 0

* common mode and a differential step of +5 mV, then -5 mV
vcm cm 0 0
vdp inp cm 2.5m
vdn cm inn 2.5m

* source gate biases from diode-connected copies of the unit sources
iref_n vdd biasn {iunit}
xbn biasn biasn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wsn} l={lsn} nf=1
iref_p biasp vss {iunit}
xbp biasp biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wsp} l={lsp} nf=1

* folding and mirror nodes held where the summer puts them
vfp1 fp1 0 {vfp}
vfp2 fp2 0 {vfp}
vfn1 fn1 0 {vfn}
vfn2 fn2 0 {vfn}

xdut vdd vss inp inn fp1 fp2 fn1 fn2 biasn biasp rrin

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep at vd of +5 mV, then -5 mV
dc vcm 0 3.3 0.01
let iout_pos = -i(vfp1) + i(vfp2) + i(vfn2) - i(vfn1)
alter vdp dc = -2.5m
alter vdn dc = -2.5m
dc vcm 0 3.3 0.01
let iout_neg = -i(vfp1) + i(vfp2) + i(vfn2) - i(vfn1)

* differential transconductance in uS
let gm_us = (dc1.iout_pos - iout_neg) / 10m * 1e6
let vcm_v = v(cm)
wrdata rrin_gm.txt vcm_v gm_us
meas dc gm_vcm0p5_us find gm_us at=0.5
meas dc gm_vcm1p65_us find gm_us at=1.65
meas dc gm_vcm2p8_us find gm_us at=2.8
.endc

.end
