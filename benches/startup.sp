* rrgm testbench: start-up of the reference on a supply ramp from 0 to VDD

.param vdd=3.3 ramp=1u settle=20u
.csparam ramp={ramp}
.csparam settle={settle}

* the operating point is taken at VDD, then the transient ramps the supply from zero
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vgnd vss 0 0

* inputs and output held at half the supply, so that no junction is driven while the supply is low
einp inp 0 vdd 0 0.5
vinn inn inp 0
eout out 0 vdd 0 0.5

xdut vdd vss inp inn out biasn biasp rrgm

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the reference current and the four bias levels in their steady state
op
let v_ref = v(xdut.rref_top)
let v_bias1 = v(xdut.bias1)
let v_bias2 = v(xdut.bias2)
let v_biasn = v(biasn)
let v_biasp = v(biasp)
let ramp_s = ramp
wrdata startup_dc.txt v_ref ramp_s v_bias1 v_bias2 v_biasn v_biasp

* the ramp and the settling time after it; the step follows the ramp, so the slow ramp stays short
let t_stop = ramp + settle
let t_step = ramp / 1000
let t_max = t_stop / 500
tran $&t_step $&t_stop 0 $&t_max
let v_ref = v(xdut.rref_top)
let v_sup = v(vdd)
let v_bias1 = v(xdut.bias1)
let v_bias2 = v(xdut.bias2)
let v_biasn = v(biasn)
let v_biasp = v(biasp)
wrdata startup.txt v_ref v_sup v_bias1 v_bias2 v_biasn v_biasp
.endc

.end
