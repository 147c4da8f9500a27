* rrgm testbench that reads the start-up node, which the layout leaves unlabelled
.include ../cells/sky130/rrgm.spice
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 1.65
vinn inn 0 1.65
vout out 0 1.65
xdut vdd vss inp inn out biasn biasp rrgm
.control
op
let start = v(xdut.su)
let top = v(xdut.rref_top)
print start top
.endc
.end
