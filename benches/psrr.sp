* rrgm testbench: supply rejection, output held at VDD/2

.param vdd=3.3 vcm=1.65

vsup vdd 0 dc {vdd} ac 0
vgnd vss 0 0

* inputs about the common-mode level; the differential source is split in two halves
vcm cm 0 {vcm}
vdp inp cm dc 0 ac 0.5
vdn cm inn dc 0 ac 0.5

* output held at mid-supply by a fixed source; biasn and biasp left open
vout out 0 {vdd/2}

xdut vdd vss inp inn out biasn biasp rrgm

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output current per volt of vd, then per volt on vdd with vd at rest
ac dec 20 100 1meg
let i_vd = mag(i(vout))
alter vdp ac = 0
alter vdn ac = 0
alter vsup ac = 1
ac dec 20 100 1meg
let i_vdd = mag(i(vout))
let i_vd = ac1.i_vd
wrdata psrr.txt i_vd i_vdd
.endc

.end
