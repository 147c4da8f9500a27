* rrcomp testbench: trip point and clamp levels of the feedback current comparator

.param vdd=3.3

vsup vdd 0 {vdd}
vgnd vss 0 0

* closed loop at Vcm 1.65 V, for the clamp levels
vcm cm 0 1.65
vd d 0 0.4
einp inp cm d 0 0.5
einn inn cm d 0 -0.5
xdut vdd vss inp inn q rrcomp

* a second comparator with x forced, for the transfer curve from x to y; x is ramped slowly in a
* transient because the kit's HSPICE mode, which signoff sets, restarts every point of a DC sweep of
* this circuit, and 3.3 ms is slow enough that the ramp reads the same trip point as a DC sweep
vfree cmfree 0 1.65
xfree vdd vss cmfree cmfree qfree rrcomp
vx xfree.x 0 pwl(0 0 3.3m {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* clamp states at vd of +400, +40, -40 and -400 mV
alter vd dc = 0.4
op
let vd = v(inp) - v(inn)
let x = v(xdut.x)
let y = v(xdut.y)
let ps = v(xdut.ps)
let ns = v(xdut.ns)
let vdd = v(vdd)
let biasn = v(xdut.biasn)
wrdata trip_pos400.txt vd x y ps ns vdd biasn

alter vd dc = 0.04
op
let vd = v(inp) - v(inn)
let x = v(xdut.x)
let y = v(xdut.y)
let ps = v(xdut.ps)
let ns = v(xdut.ns)
let vdd = v(vdd)
let biasn = v(xdut.biasn)
wrdata trip_pos40.txt vd x y ps ns vdd biasn

alter vd dc = -0.04
op
let vd = v(inp) - v(inn)
let x = v(xdut.x)
let y = v(xdut.y)
let ps = v(xdut.ps)
let ns = v(xdut.ns)
let vdd = v(vdd)
let biasn = v(xdut.biasn)
wrdata trip_neg40.txt vd x y ps ns vdd biasn

alter vd dc = -0.4
op
let vd = v(inp) - v(inn)
let x = v(xdut.x)
let y = v(xdut.y)
let ps = v(xdut.ps)
let ns = v(xdut.ns)
let vdd = v(vdd)
let biasn = v(xdut.biasn)
wrdata trip_neg400.txt vd x y ps ns vdd biasn

* transfer curve
tran 2u 3.3m 0 2u
let x = v(xfree.x)
let y = v(xfree.y)
let vdd = v(vdd)
wrdata trip.txt x y vdd
.endc

.end
