* rrin at full-supply differential input

* Run from the checkout root at tt, 27 C. The kit .lib line goes in after the
* title because ngspice takes the first line as the title, and the include
* paths are made absolute because the copy runs from a scratch folder:
*   mkdir -p /tmp/review && sed -e '1a .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt' \
*     -e "s#\.\./\.\./cells/#$PWD/cells/#" benches/review/rrin_full_swing.sp > /tmp/review/rrin_full_swing.sp \
*     && cd /tmp/review && ngspice -b rrin_full_swing.sp
* For ss at -20 C or ff at 85 C, put ss or ff on the .lib line and add
*   -e 's/^\.temp .*/.temp -20/'   (or 85) to the sed command.

.include ../../cells/sky130/rrcomp.params.spice
.include ../../cells/sky130/rrin.spice
.param vdd=3.3 vfp=2.7 vfn=0.6
.temp 27
.csparam unit={iunit}

vsup vdd 0 {vdd}
vgnd vss 0 0

* Drive the inputs to opposite rails
vinp inp 0 3.3
vinn inn 0 0.1

* Bias the source gates as in the rrin testbench
iref_n vdd biasn {iunit}
xbn biasn biasn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wsn} l={lsn} nf=1
iref_p biasp vss {iunit}
xbp biasp biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wsp} l={lsp} nf=1

* Hold the folding and mirror nodes
vfp1 fp1 0 {vfp}
vfp2 fp2 0 {vfp}
vfn1 fn1 0 {vfn}
vfn2 fn2 0 {vfn}

xdut vdd vss inp inn fp1 fp2 fn1 fn2 biasn biasp rrin

.control
set num_threads=1

* Solve with inp high
op
echo "case = inp 3.3 V, inn 0.1 V, currents in iunit"
let out_fp1 = -i(vfp1) / unit
let out_fp2 = -i(vfp2) / unit
let in_fn1 = i(vfn1) / unit
let in_fn2 = i(vfn2) / unit
print out_fp1 out_fp2 in_fn1 in_fn2
print v(xdut.ps1) v(xdut.ps2) v(xdut.ns1) v(xdut.ns2)

* Swap the inputs
alter vinp dc = 0.1
alter vinn dc = 3.3
op
echo "case = inp 0.1 V, inn 3.3 V, currents in iunit"
let out_fp1 = -i(vfp1) / unit
let out_fp2 = -i(vfp2) / unit
let in_fn1 = i(vfn1) / unit
let in_fn2 = i(vfn2) / unit
print out_fp1 out_fp2 in_fn1 in_fn2
print v(xdut.ps1) v(xdut.ps2) v(xdut.ns1) v(xdut.ns2)

* Sweep inn up from 0.1 V to find where the draw falls to 2I + d
alter vinp dc = 3.3
dc vinn 0.1 3.3 0.005
let out_fp1 = -i(vfp1) / unit
let vd = 3.3 - v(inn)
meas dc vd_at_2p25 find vd when out_fp1=2.25 fall=1
.endc

.end
