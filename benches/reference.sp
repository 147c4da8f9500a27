* rrgm testbench: reference current and supply current at the operating point

.include ../cells/sky130/rrcomp.params.spice
.param vdd=3.3

vsup vdd 0 {vdd}
vgnd vss 0 0

* inputs at mid-supply, output held there too; biasn and biasp left open
vin inp 0 {vdd/2}
vinn inn inp 0
vout out 0 {vdd/2}

xdut vdd vss inp inn out biasn biasp rrgm

* one segment of the reference resistor at a known current, to read its value at this corner
itest 0 rtest 1u
xrtest rtest 0 0 sky130_fd_pr__res_high_po_0p35 l={rsegl}
vcount count 0 {rsegn}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* reference current from the drop across the resistor, supply current into rrgm
let r_ref_ohm = v(count) * v(rtest) / 1u
let i_ref = v(xdut.rref_top) / r_ref_ohm
let iq = -i(vsup)
let i_ref_ua = i_ref * 1e6
let iq_ua = iq * 1e6
let r_ref_kohm = r_ref_ohm / 1e3
wrdata reference.txt i_ref_ua iq_ua r_ref_kohm
print i_ref_ua iq_ua r_ref_kohm
.endc

.end
