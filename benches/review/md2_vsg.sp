* MD2 source-gate voltage at the starving current

* Run from the checkout root, here at tt, 27 C. The kit .lib line goes in
* after the title because ngspice takes the first line as the title:
*   mkdir -p /tmp/review && sed -e '1a .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt' \
*     benches/review/md2_vsg.sp > /tmp/review/md2_vsg.sp && cd /tmp/review && ngspice -b md2_vsg.sp
* For ss at -20 C or ff at 85 C, put ss or ff on the .lib line and add
*   -e 's/^\.temp .*/.temp -20/'   (or 85) to the sed command.

.temp 27

* Place MD2 below the triode MD8, body on vdd
vsrc src 0 3.2
vwell well 0 3.3
vgate gate 0 2

* Add the short sizes and the narrow long one
vshort1 dshort1 0 1.65
xshort1 dshort1 gate src well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
vshort2 dshort2 0 1.65
xshort2 dshort2 gate src well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1
vlong dlong 0 1.65
xlong dlong gate src well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.4 nf=1

* Hold x at 2.1 V and 1.65 V with an MD3 stand-in
* The stand-in is made wide to favour the clamp, because a narrower follower
* needs a higher y.
vdrain drain 0 3.3
vy y 0 3
vxhigh xhigh 0 2.1
vxmid xmid 0 1.65
xfollow1 drain y xhigh 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
xfollow2 drain y xmid 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1

.control
set num_threads=1

* Sweep the gate
dc vgate 0 3.2 0.001
let vsg = 3.2 - v(gate)
meas dc vsg_w1_l0p5_0p5u find vsg when i(vshort1)=0.5u
meas dc vsg_w1_l0p5_0p75u find vsg when i(vshort1)=0.75u
meas dc vsg_w1_l0p5_1u find vsg when i(vshort1)=1u
meas dc vsg_w0p42_l1_0p5u find vsg when i(vshort2)=0.5u
meas dc vsg_w0p42_l1_0p75u find vsg when i(vshort2)=0.75u
meas dc vsg_w0p42_l1_1u find vsg when i(vshort2)=1u
meas dc vsg_w0p42_l3p4_0p5u find vsg when i(vlong)=0.5u
meas dc vsg_w0p42_l3p4_0p75u find vsg when i(vlong)=0.75u
meas dc vsg_w0p42_l3p4_1u find vsg when i(vlong)=1u

* Find the y that MD3 needs to hold x
dc vy 0 3.3 0.001
meas dc y_x2p1_0p5u find v(y) when i(vxhigh)=0.5u
meas dc y_x2p1_1u find v(y) when i(vxhigh)=1u
meas dc y_x1p65_0p5u find v(y) when i(vxmid)=0.5u
meas dc y_x1p65_1u find v(y) when i(vxmid)=1u
.endc

.end
