* rrcomp testbench: 40 mV reversal after 2 us with the inputs at opposite rails

.param vdd=3.3
.param high={vdd-0.05} low=0.05

vsup vdd 0 {vdd}
vgnd vss 0 0

* Hold the inputs at opposite rails for 2 us, then move only the input that must cross, in 1 ns, to end 40 mV
* past the held one. The pair ends at Vcm 0.03 V in cases 1 and 2 and at Vcm 3.27 V in cases 3 and 4.

* case 1: inp falls to 0.01 V, q must fall
vinp1 inp1 0 pwl(0 {high} 2u {high} 2.001u {low-0.04})
vinn1 inn1 0 {low}
x1 vdd vss inp1 inn1 q1 rrcomp
c1 q1 0 10f

* case 2: inn falls to 0.01 V, q must rise
vinp2 inp2 0 {low}
vinn2 inn2 0 pwl(0 {high} 2u {high} 2.001u {low-0.04})
x2 vdd vss inp2 inn2 q2 rrcomp
c2 q2 0 10f

* case 3: inn rises to 3.29 V, q must fall
vinp3 inp3 0 {high}
vinn3 inn3 0 pwl(0 {low} 2u {low} 2.001u {high+0.04})
x3 vdd vss inp3 inn3 q3 rrcomp
c3 q3 0 10f

* case 4: inp rises to 3.29 V, q must rise
vinp4 inp4 0 pwl(0 {low} 2u {low} 2.001u {high+0.04})
vinn4 inn4 0 {high}
x4 vdd vss inp4 inn4 q4 rrcomp
c4 q4 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 1n 3.5u 0 2n
let vdd = v(vdd)
let q_1 = v(q1)
let vd_1 = v(inp1) - v(inn1)
let q_2 = v(q2)
let vd_2 = v(inp2) - v(inn2)
let q_3 = v(q3)
let vd_3 = v(inp3) - v(inn3)
let q_4 = v(q4)
let vd_4 = v(inp4) - v(inn4)
wrdata fullswing.txt vdd q_1 vd_1 q_2 vd_2 q_3 vd_3 q_4 vd_4
.endc

.end
