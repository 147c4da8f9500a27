* rrcomp testbench: recovery after the 400 mV overdrive at Vcm 0.5, 1.65 and 2.8 V

.param vdd=3.3

vsup vdd 0 {vdd}
vgnd vss 0 0

* vd of +400 mV, -40 mV, -400 mV and +40 mV, 2 us each, steps of 1 ns
vd d 0 pwl(0 0.4 2u 0.4 2.001u -0.04 4u -0.04 4.001u -0.4 6u -0.4 6.001u 0.04 8u 0.04)

* one comparator at each common-mode level, each with one logic input on q
vcm0p5 cm0p5 0 0.5
einp0p5 inp0p5 cm0p5 d 0 0.5
einn0p5 inn0p5 cm0p5 d 0 -0.5
x0p5 vdd vss inp0p5 inn0p5 q0p5 rrcomp
c0p5 q0p5 0 10f

vcm1p65 cm1p65 0 1.65
einp1p65 inp1p65 cm1p65 d 0 0.5
einn1p65 inn1p65 cm1p65 d 0 -0.5
x1p65 vdd vss inp1p65 inn1p65 q1p65 rrcomp
c1p65 q1p65 0 10f

vcm2p8 cm2p8 0 2.8
einp2p8 inp2p8 cm2p8 d 0 0.5
einn2p8 inn2p8 cm2p8 d 0 -0.5
x2p8 vdd vss inp2p8 inn2p8 q2p8 rrcomp
c2p8 q2p8 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 1n 8u 0 2n
let vd = v(d)
let vdd = v(vdd)
let q_0p5 = v(q0p5)
let x_0p5 = v(x0p5.x)
let fp1_0p5 = v(x0p5.xgm.fp1)
let fp2_0p5 = v(x0p5.xgm.fp2)
let md_0p5 = v(x0p5.xgm.md)
let fn1_0p5 = v(x0p5.xgm.fn1)
let fn2_0p5 = v(x0p5.xgm.fn2)
let bias1_0p5 = v(x0p5.xgm.bias1)
let bias2_0p5 = v(x0p5.xgm.bias2)
let biasn_0p5 = v(x0p5.biasn)
let biasp_0p5 = v(x0p5.biasp)
let q_1p65 = v(q1p65)
let x_1p65 = v(x1p65.x)
let fp1_1p65 = v(x1p65.xgm.fp1)
let fp2_1p65 = v(x1p65.xgm.fp2)
let md_1p65 = v(x1p65.xgm.md)
let fn1_1p65 = v(x1p65.xgm.fn1)
let fn2_1p65 = v(x1p65.xgm.fn2)
let bias1_1p65 = v(x1p65.xgm.bias1)
let bias2_1p65 = v(x1p65.xgm.bias2)
let biasn_1p65 = v(x1p65.biasn)
let biasp_1p65 = v(x1p65.biasp)
let q_2p8 = v(q2p8)
let x_2p8 = v(x2p8.x)
let fp1_2p8 = v(x2p8.xgm.fp1)
let fp2_2p8 = v(x2p8.xgm.fp2)
let md_2p8 = v(x2p8.xgm.md)
let fn1_2p8 = v(x2p8.xgm.fn1)
let fn2_2p8 = v(x2p8.xgm.fn2)
let bias1_2p8 = v(x2p8.xgm.bias1)
let bias2_2p8 = v(x2p8.xgm.bias2)
let biasn_2p8 = v(x2p8.biasn)
let biasp_2p8 = v(x2p8.biasp)
wrdata recovery.txt vd vdd q_0p5 q_1p65 q_2p8 fp1_0p5 fp2_0p5 md_0p5 x_0p5 fn1_0p5 fn2_0p5 bias1_0p5 bias2_0p5 biasn_0p5 biasp_0p5 fp1_1p65 fp2_1p65 md_1p65 x_1p65 fn1_1p65 fn2_1p65 bias1_1p65 bias2_1p65 biasn_1p65 biasp_1p65 fp1_2p8 fp2_2p8 md_2p8 x_2p8 fn1_2p8 fn2_2p8 bias1_2p8 bias2_2p8 biasn_2p8 biasp_2p8
.endc

.end
