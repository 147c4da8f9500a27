rrgm transconductor
===================

rrgm is the constant-gm, constant-slew transconductor of "A High Bandwidth
Constant gm and Slew-Rate Rail-to-Rail CMOS Input Circuit and its Application
to Analog Cells for Low Voltage VLSI Systems" (Redman-White, Sections IV and
V). It contains the input stage rrin, a folded-cascode current summer with its
mirror on the n side, the Bias1 and Bias2 networks that set the cascode gates,
its own constant-gm reference, and a MOS decoupling capacitor on each of its
four bias nets. The block needs only its supply. Its output
is a current, (gm/ID) I times the differential input for small signals and
2I for large ones, where I is the unit current that the reference sets.

Every size comes from ``illrail size`` and every predicted figure from
``illrail predict``, both from the device tables and the measured
uCox(p):uCox(n) ratio. Simulation enters the sizing of rrgm in two places
only. The three trims of ``illrail refine`` (section Refinement) are kept in
the design file, and the bias-net kicks of rrcomp's recovery bench are kept in
the kick record ``designs/sky130/kicks.toml`` (section Decoupling
capacitors). Every sizing applies both. No simulation feeds the prediction.
``designs/sky130/rrcomp.json`` and ``designs/sky130/prediction.json`` hold
the full record, and ``cells/sky130/rrgm.spice`` and
``xschem/sky130/rrgm.sym`` are written from them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 3.3 V supply and ground, also the p and n bodies
   * - inp, inn
     - input
     - differential input, rail to rail
   * - out
     - output
     - output current, positive out of the pin when inp is above inn; the
       node must be held near mid-supply by the load
   * - biasn, biasp
     - output
     - gates of the n and p unit sources, for copies of I in the block that
       follows (the starving sources of rrcomp); leave them open otherwise

The nets fp1, fp2, fn1, fn2, md (mirror gate), bias1, bias2, nr (n gate of
the reference), su (start-up node) and rref_top (top of the reference
resistor) keep their names inside the cell, so testbenches can probe them.

Design
------

**Reference.** A beta multiplier sets I. Its two branches, MR3 into the four
units MR2_1 to MR2_4 (K = 4) and MR4 into MR1, each run at I/2 (targets key
``reference_share``). MR1 and the MR2 units are n devices of 1.95 by 4 um at
about 80% of the weak-inversion peak of gm/ID, half the width that the same
density takes at I. The resistor is eight segments of res_high_po_0p35 in
series. MR3 and MR4 are p copies of the rrin tail sources at 2.82 by 20 um,
and the diode MR3 is biasp itself. At half the width a copy carries another
current per square (the narrow-width effect), so the tool draws MR3 and MR4
through the width sweep of the tables for the tails' gate voltage at ff_hot.
That is the corner where the reference runs highest, and the supply limit
binds there. A copy at plainly half the width would be 2.95 um. The ratio of
the p tail current to the branch current is then 2.00 at ff_hot and falls to
1.86 at ss_cold by the tables.

The tool's unit current at each corner is the current of a p tail at the gate
voltage of MR3, with the widths of both corrected from the width sweep
(``unit_ua`` in the prediction file). The resistor is solved twice. The loop
is first solved for a branch current of I/2, MR3 and MR4 are drawn from it,
and the resistor is then solved again for the branch current that gives the
unit current, times its trim, through the drawn copies at tt. Solved once,
for the branch alone, the resistor left the unit current about 3% short at
tt, and the trim was 1.0293. The trim is now 0.9963, and the p tail MTP3
carries 0.4999 uA at tt in simulation (section Refinement).

The start-up branch has three devices. MSU1 pulls biasp down while su is
high, MSU2 lifts su from biasp while Bias2 is still low, and MSU3, gated by
nr, holds su low once the reference runs. In operation the gate of MSU2 sits
between 0.13 V above and 0.36 V below its source, so the branch carries under
1 pA (from the tables) and adds nothing measurable to the supply current.

**Bias copies.** MFN copies I from biasp into the diode MBN, which sets
biasn for the n tails of rrin. MFN and MBN keep the tail geometry and run at
I. MFN has the size and the gate voltage of a p tail, and MBN the size of an
n tail, so the n tails carry the current of the p tails at every corner,
whatever the ratio of MR3 to the tails. Section Reference branches and
supply current gives the attempts that led to this arrangement.

**Decoupling.** Each bias net has a MOS capacitor to the rail that it is
referred to. CB1 (Bias1) and CBP (biasp) go to vdd, CB2 (Bias2) and CBN
(biasn) to vss. The tool sizes them from the kicks recorded on rrcomp's
recovery bench (section Decoupling capacitors).

**Summer.** MSP1 and MSP2, on biasp, are the p folding sources. MCP1 and
MCP2 are the p folding cascodes at gate Bias1. MCN1 and MCN2 are the n mirror
cascodes at gate Bias2, and MSN1 and MSN2 are the mirror sources, with their
gates on md, the drain of MCN1. The output current is
(I_MN1 + I_MN5 - I_MN2 - I_MN6) + (I_MP2 + I_MP6 - I_MP1 - I_MP5).

**Floor.** With inp near vdd and the whole input drawn to one side, the n
pairs take up to 2I from fp1, and the folding source must leave a floor d in
MCP1 and the mirror. The folding source and the diode MR3 differ in width
and in drain voltage (about 1.1 V against 1.3 V), and the n tails sit at a
higher drain voltage than MBN, so the ratio of widths alone does not set d.
The tool computes the floor from the tables with those widths and drain
voltages, using the output conductance at 1 V, and sizes MSP1 and MSP2 for
d = 0.45I at tt. Simulation of the design before decoupling gave a floor of
0.39I to 0.44I over the corners, which keeps the mirror range near 11:1.

**Bias1 network.** MB10 is a p diode at vdd sized for a Vsg of 1.1 V, and
MB11 on top of it is a copy of the p cascode at its quiescent current
density, with its body at vdd. MF1 feeds the stack with I/4 from biasn.
Because MB11 and MCP1 run at the same density with the same body bias, the
folding sources see a drop close to the Vsg of MB10, 1.09 to 1.22 V over the
corners, well above their Vdsat of 0.28 V. This takes the roles of MB10 and
MB11 of Table I at a smaller current, and MB12 is not needed.

**Bias2 network.** Figure 7 of the paper was lost. Bias2 is made by a stack
of two n diodes fed with d/2 by MF2: MB1, at the length of the mirror
sources, and MB4 on top of it at the cascode length. The upper bound of the
window falls by about 0.3 V from ss_cold to ff_hot and the lower bound rises
by about 0.2 V, while a diode stack at a low current falls faster than
either, so a Bias2 set near the upper bound at tt would cross the lower bound
at ff_hot. The tool therefore solves the window at every corner first, then
tries MB1 at 1, 0.7, 0.5, 0.35 and 0.25 times the mirror's density at d, and
for each sizes MB4 over the tt window in 5 mV steps, and keeps the pair that
leaves the most room to both bounds over all corners. With the committed
unit-current trim the result is MB1 at the mirror's density at d (1.12 by
14 um) and MB4 at 45.6 by 1 um. Refinement then narrows MB1 to 0.78 um and
widens MB4 to 91.2 um, which gained 7.4 mV of room in simulation (section
Refinement). With the trims the tool's own window places Bias2 25 to 64 mV
under the upper bound at tt and the cold corners and 54 mV above the lower
bound at ff_hot. At ss_cold that is less than the 30 mV that the search keeps
(``bias2_room_v``), so ``illrail size`` writes a warning into the design
file.

**Device tables at other widths.** Every lookup above takes the device's own
width into account. ``illrail tables`` sweeps each device at widths of 0.42,
1, 2, 4, 8 and 16 um and lengths of 1, 4, 10 and 20 um, and a lookup scales
the current per square of the 4 um table by the ratio at the nearest length.
At a Vsg of 1.2 V a p device of 1 um carries 1.6 times the current per square
of one of 4 um, and an n device 0.85 times.

Devices
-------

Sizes at tt, from ``illrail size`` with the committed trims. The currents are
those at the unit current of 0.5 uA with the inputs at mid-supply, unless
another point is named.

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - W (um)
     - L (um)
     - Current (uA)
     - gm/ID (S/A)
   * - MSP1, MSP2
     - pfet_g5v0d10v5
     - 14.96
     - 20
     - 1.225
     - 5.9
   * - MCP1, MCP2
     - pfet_g5v0d10v5
     - 6.85
     - 1
     - 0.975
     - 15.4 at 1.225 uA
   * - MCN1, MCN2
     - nfet_g5v0d10v5
     - 5.33
     - 1
     - 0.975
     - 16.0 at 2.225 uA
   * - MSN1, MSN2
     - nfet_g5v0d10v5
     - 2.03 (28.4 um2)
     - 14
     - 1.225
     - 4.4
   * - MR1, MR2_1 to MR2_4
     - nfet_g5v0d10v5
     - 1.95 each
     - 4
     - 0.25 (MR1), 0.0625 (each MR2 unit)
     - 14.4 (MR1)
   * - MR3, MR4
     - pfet_g5v0d10v5
     - 2.82
     - 20
     - 0.25
     - 6.0
   * - MFN
     - pfet_g5v0d10v5
     - 5.9
     - 20
     - 0.5
     - 5.9
   * - MBN
     - nfet_g5v0d10v5
     - 2.11
     - 20
     - 0.5
     - 5.8
   * - MF2
     - pfet_g5v0d10v5
     - 0.96
     - 20
     - 0.1125
     - 5.9
   * - MB1
     - nfet_g5v0d10v5
     - 0.78
     - 14
     - 0.1125
     - 8.4
   * - MB4
     - nfet_g5v0d10v5
     - 91.2
     - 1
     - 0.1125
     - 17.3
   * - MF1
     - nfet_g5v0d10v5
     - 0.55
     - 20
     - 0.125
     - 5.8
   * - MB10
     - pfet_g5v0d10v5
     - 0.94
     - 4
     - 0.125
     - 13.9
   * - MB11
     - pfet_g5v0d10v5
     - 0.65
     - 1
     - 0.125
     - 18.8
   * - MSU1, MSU2
     - nfet, pfet_g5v0d10v5
     - 0.42
     - 1
     - off
     -
   * - MSU3
     - nfet_g5v0d10v5
     - 0.42
     - 4
     - off
     -
   * - RR1 to RR8
     - res_high_po_0p35
     - 0.35
     - 29.17 each
     - 0.25
     - 239.9 kohm in all at tt
   * - CB1
     - pfet_g5v0d10v5
     - 8.9
     - 10
     - none
     - 243.9 fF by the tool
   * - CB2
     - nfet_g5v0d10v5
     - 12.39
     - 10
     - none
     - 349.4 fF by the tool
   * - CBN
     - nfet_g5v0d10v5
     - 0.42
     - 10
     - none
     - 11.8 fF by the tool
   * - CBP
     - pfet_g5v0d10v5
     - 0.42
     - 10
     - none
     - 11.5 fF by the tool

The tool prints the entries of Table I beside the values that it recomputes
from the paper's conditions at this design's currents: MB1 at the mirror's
density, MB10 and MB11 at the densities of the folding source and the p
cascode, and MB4 and MB12 from the square law with this design's saturation
voltages (MB4 an ON voltage of the source's and two cascode saturation
voltages over MB3 at Wc(n)/2, MB12 one of the folding source's and the
cascode's over MB11 at Wc(p)/2). The drawn ratio is the drawn W/L over the
W/L of the device that the entry refers to. The drawn values differ, because
the cascodes here run in weak inversion at gm/ID 16, where the paper's
strong-inversion argument does not hold, and because the networks were
changed as described above.

.. list-table::
   :header-rows: 1

   * - Device
     - Table I
     - Recomputed
     - Drawn
   * - MB1
     - Ws(n)/2
     - Ws(n)/2
     - 0.38 Ws(n)
   * - MB4
     - Wc(n)/18
     - Wc(n)/115
     - 16.9 Wc(n)
   * - MB10
     - Ws(p)/2
     - Ws(p)/9.8
     - 0.31 Ws(p), at L 4 um
   * - MB11
     - Wc(p)/2
     - Wc(p)/7.8
     - Wc(p)/10.5
   * - MB12
     - Wc(p)/12
     - Wc(p)/30
     - not drawn

The bias branches draw I/4 (Bias1) and 0.225I (Bias2), well under the 4I
that Table I's current densities would cost.

Bias2 window
------------

The text of inequalities (1) to (4) of Section V-B was lost, so they are
derived again here from the headroom conditions that the section states. Let
Vt and beta = uCox W/L belong to the mirror source (s) or the mirror cascode
(c), and let the mirror current lie between Imin = d and Imax = 4I + d.

MCN1 drives the mirror gate md = Vt,s + sqrt(2 Is / beta_s), and must stay
saturated as the current falls towards d, so md - fn1 >= Vgs,c - Vt,c and

    (1)  Bias2 <= Vt,s + Vt,c + sqrt(2 Imin / beta_s).

MSN2 must stay saturated at the largest current, fn2 >= sqrt(2 Is / beta_s)
with fn2 = Bias2 - Vgs,c, so

    (2)  Bias2 >= Vt,c + sqrt(2 Imax / beta_c) + sqrt(2 Imax / beta_s).

Both hold at once when

    (3)  Vt,c + sqrt(2 Imax / beta_c) + sqrt(2 Imax / beta_s) <= Vt,s + Vt,c + sqrt(2 Imin / beta_s),

that is

    (4)  Vt,s >= sqrt(2 Imax / beta_c) + sqrt(2 / beta_s) (sqrt(Imax) - sqrt(Imin)).

The floor d keeps Imin away from zero, which opens the window. The tool
evaluates (1) and (2) with Vt and uCox fitted to the tables at each device's
length, and then solves the same two conditions from the tables themselves
(Vgs and Vdsat at each current and width, with the cascode's body at its own
source), over the states that reach the two ends of the mirror range, at the
floor that it computes for the corner. The table window sets the design, and
a window of zero or less at any corner stops the sizing with an error that
names the corner. The square law agrees with the tables on the lower bound
to within 21 mV, where the devices are in strong inversion, and
underestimates the upper bound by 0.19 to 0.22 V, because at d the devices
are in weak inversion. At ff_hot the square law closes the window that the
tables leave open by 165 mV.

Each corner uses its own predicted unit current and floor, and the
table gives the committed design with its trims. The Bias1
columns give the window of the p cascode gate: MSP1 saturated at 2I + d
above, and MN1 saturated at I with inp at 3.3 V below.

.. list-table::
   :header-rows: 1

   * - Corner
     - I (uA)
     - Floor d (uA)
     - Bias2 window, tables (V)
     - Bias2 (V)
     - Square law (V)
     - Bias1 window (V)
     - Bias1 (V)
   * - tt
     - 0.499
     - 0.224
     - 1.478 to 1.931
     - 1.867
     - 1.458 to 1.725
     - 0.687 to 1.889
     - 0.876
   * - tt_cold
     - 0.411
     - 0.172
     - 1.387 to 2.025
     - 1.993
     - 1.368 to 1.807
     - 0.540 to 1.883
     - 0.741
   * - tt_hot
     - 0.598
     - 0.283
     - 1.593 to 1.815
     - 1.711
     - 1.576 to 1.623
     - 0.869 to 1.899
     - 1.041
   * - ss_cold
     - 0.367
     - 0.152
     - 1.398 to 2.075
     - 2.050
     - 1.378 to 1.854
     - 0.479 to 1.854
     - 0.675
   * - ss_hot
     - 0.535
     - 0.254
     - 1.592 to 1.861
     - 1.763
     - 1.571 to 1.667
     - 0.808 to 1.878
     - 0.979
   * - ff_cold
     - 0.478
     - 0.203
     - 1.388 to 1.982
     - 1.941
     - 1.371 to 1.763
     - 0.599 to 1.903
     - 0.802
   * - ff_hot
     - 0.695
     - 0.329
     - 1.614 to 1.779
     - 1.668
     - 1.601 to 1.586
     - 0.927 to 1.908
     - 1.095

The window is narrowest at ff_hot (165 mV). With the first sizing (d of
0.25I from the ratio of widths alone, a mirror at gm/ID 4.5 and Bias2 40 mV
under the upper bound at tt) the review of the bias networks measured the
window there at only 16 mV (finding 23 of the design review).

Operating points at the input extremes
--------------------------------------

``python3 benches/review/rrgm_states.py`` takes the operating point of the
schematic in seven input states at every corner, with the output held at
1.65 V: the middle, vd of +400 mV and -400 mV at Vcm 3.25 V and 0.05 V (one
input 150 mV beyond the rail), and both opposite-rail states (vd of +3.2 V
and -3.2 V). It prints the current in MCP1 and MCP2, Vds less Vdsat of the
summer devices, and for the middle and the opposite-rail states the voltages
on fp1, fp2, fn1, fn2 and md, the supply current and the mirror currents. It
was run outside CI on 2026-12-25 on the design before decoupling (mirror at
2.03/14 um, reference branches at I, no capacitors), and its results are:

* The floor in MCP1 with inp at 3.45 V and inn at 3.05 V is 210 nA at tt,
  168 nA at tt_cold, 150 nA at ss_cold, 196 nA at ff_cold, 259 nA at tt_hot,
  232 nA at ss_hot and 301 nA at ff_hot. The tool predicts 229 nA at tt, 9%
  more.
* With ``--samples 30`` it repeats the two states near vdd over 30 fixed-seed
  mismatch samples (seeds 1 to 30) at each cold corner. The least floor is
  132 nA at tt_cold, 117 nA at ss_cold and 157 nA at ff_cold, and no sample
  loses it.
* The least Vds less Vdsat is 24 mV for MCN1 (ss_cold, near vdd), 22 mV for
  MSN2 and 59 mV for MSN1 (ff_hot, opposite rails), 181 mV for MCN2 and
  604 mV for the folding sources. In the opposite-rail states one p cascode
  carries no current, as the study of the plan found.
* The supply current of rrgm is at most 7.8 uA (ff_hot) in any of the states.

**Full swing.** The plan's study of the summer with ideal bias sources found
fn2 near 2.0 V with MCN2 off, the mirror and MCP1 at about I + d (0.557 uA),
fp2 near 1.6 V with MCP2 off in the mirror-image state, and a supply rise of
about 0.03 uA. With the real reference and bias networks the same states read
as follows at tt (I = 0.507 uA and d = 0.229 uA from the sizing record of that
design):

.. list-table::
   :header-rows: 1

   * - State
     - fp1, fp2 (V)
     - fn1, fn2 (V)
     - md (V)
     - Supply (uA)
     - MSN1, MSN2 (uA)
     - MCP1, MCP2 (uA)
   * - middle
     - 2.253, 2.256
     - 0.806, 0.807
     - 1.231
     - 5.721
     - 1.224, 1.224
     - 0.978, 0.978
   * - inp at 3.25 V, inn at 0.05 V
     - 2.232, 2.267
     - 0.824, 1.927
     - 1.094
     - 5.736
     - 0.604, 0.608
     - 0.604, 1.237
   * - inp at 0.05 V, inn at 3.25 V
     - 2.265, 1.591
     - 0.797, 0.767
     - 1.425
     - 5.758
     - 2.472, 2.470
     - 1.237, 0

No node differs from the study by more than 0.1 V, and the mirror never falls
under d. Over the corners fn2 reaches 1.87 to 1.99 V and fp2 falls to 1.50 to
1.67 V, the supply rises by at most 0.045 uA, and the least mirror current at
opposite rails is 0.457 uA at ss_cold (2.8 d). The mirror carries 0.604 uA
at tt rather than I + d (0.736 uA). With MCN2 off, MSN2 takes all of the
current that the input stage puts into fn2, and the input stage then draws the
same from fp1, so the mirror holds about half of the folding source's 2I + d,
that is I + d/2 (0.61 uA from the 1.237 uA in MSP1). The study's 0.557 uA fits
the same rule with the earlier floor of 0.25I, so the plan's "about I + d"
reads as I + d/2. In the mirror-image state the mirror carries about
4I + 2d (2.47 uA at tt, 3.37 uA at ff_hot), more than the 4I + d that the
Bias2 window is solved for, and this is where MSN2 has its least margin of
22 mV.

Reference current
-----------------

In weak inversion the beta multiplier gives a branch current of
n UT ln(K)/R. The devices here run in moderate inversion, so the tool solves
the loop itself, Vgs(MR1, Ib) = Vgs(MR2 unit, Ib/K, body at Ib R) + Ib R for
the branch current Ib, with Vgs from the tables and R from the resistor
tables at the corner's res setting, and prints the weak-inversion value
beside it. It then takes the unit current I from Ib through the copy ratio of
MR3 to the p tails (section Design). ``illrail tables`` measures R for each
corner with one ngspice run of two segments of the kit's resistor at 1 uA.
The reference bench reads the branch current from the voltage on rref_top and
the value of one segment that it measures in the same run, and also prints
the current that rrgm draws from vdd.

The simulated figures come from the sign-off simulation of 2026-12-25
(section Results). The error column gives the error of the predicted branch
current, and beside it the error of the predicted reference current in the
design before decoupling, whose branches ran at I.

.. list-table::
   :header-rows: 1

   * - Corner
     - R (kohm)
     - n UT ln(K)/R (uA)
     - Predicted Ib (uA)
     - Simulated Ib (uA)
     - Error, before (%)
     - Predicted I (uA)
     - Predicted supply (uA)
     - Simulated supply (uA)
   * - tt
     - 239.6
     - 0.316
     - 0.2573
     - 0.2553
     - 0.78, 1.41
     - 0.4989
     - 5.26
     - 5.21
   * - tt_cold
     - 234.6
     - 0.272
     - 0.2192
     - 0.2177
     - 0.67, 1.36
     - 0.4111
     - 4.33
     - 4.28
   * - tt_hot
     - 247.4
     - 0.364
     - 0.3000
     - 0.2979
     - 0.71, 1.46
     - 0.5980
     - 6.31
     - 6.28
   * - ss_cold
     - 258.4
     - 0.247
     - 0.1970
     - 0.1953
     - 0.86, 1.37
     - 0.3673
     - 3.87
     - 3.80
   * - ss_hot
     - 272.5
     - 0.331
     - 0.2690
     - 0.2667
     - 0.87, 1.46
     - 0.5351
     - 5.64
     - 5.59
   * - ff_cold
     - 207.0
     - 0.308
     - 0.2527
     - 0.2514
     - 0.52, 1.32
     - 0.4777
     - 5.04
     - 5.00
   * - ff_hot
     - 218.3
     - 0.413
     - 0.3473
     - 0.3451
     - 0.64, 1.48
     - 0.6948
     - 7.33
     - 7.33

The predicted supply current is 10.55 I: 3I for the rrin tails, 5.07I for the
two folding sources at their drawn width, I for the two reference branches,
I for biasn, and 0.225I and 0.25I for the two bias networks. It was 11.5 I
while the reference branches ran at I. The branch current at ff_hot is 1.35
times its tt value and at ss_cold 0.77 times, as the plan expects. The unit
current spreads a little further, to 1.39 and 0.74 times, because the copy
ratio of MR3 follows the corner. The tool predicts a branch current of
0.2573 uA at tt, 2.9% above I/2, because of the unit-current trim (section
Design).

Reference branches and supply current
-------------------------------------

The project row ``supply_any_state`` of rrcomp limits the supply current in
any input state to 12 uA. The greatest state is (inp, inn) at (0.05, 3.25) V
at ff_hot, and the rrcomp guide (section Supply current) gives every state.
The first sizing drew 12.21 uA there. The reference and biasn branches
together draw 3I, and running them at I/2 saves up to 1.5I. Each attempt in
the table was run on 2026-12-25 with ``signoff sim`` on the schematic, and
the supply figure is that of the greatest state.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Supply at ff_hot (uA)
     - Outcome
   * - first sizing, reference and biasn branches at I with the tail geometry
     - 12.21
     - row missed
   * - reference and biasn branches at I/2, copies at plainly half the width
       (MR3, MR4 and MFN 2.95 um, MBN 1.06 um, resistor doubled)
     - 11.13
     - not taken. The narrow MBN raised biasn by 21 mV and the n tails grew.
       At Vcm 2.8 V the folding floor emptied (fn2 at 3.28 V and md at 0.39 V
       in the +400 mV state), and the recovery at Vcm 2.8 V took 302 to
       442 ns at five corners.
   * - the same with the copies drawn through the width sweep at tt (MR3, MR4
       and MFN 2.72 um, MBN 1.16 um)
     - 11.73
     - not taken. The recovery at ss_cold and Vcm 2.8 V took 133.1 ns, but
       the width effect of the copies differs between n and p with
       temperature and process. The n and p tail currents parted (402 against
       377 nA at ss_cold, 651 against 702 nA at ff_hot, operating point at
       Vcm 1.65 V), and the gm variation rose to 12.47% at ss_cold, with
       gm_prediction at 8.05%, slew_prediction at 8.68% and slew_variation at
       7.76%.
   * - only the two reference branches at I/2, MR3 and MR4 drawn through the
       width sweep at ff_hot (2.82 um), biasn branch at I
     - 11.94
     - taken, gm variation 7.41%

In the sign-off simulation of 2026-12-25 (section Results) rrcomp on the
committed design draws at most 9.50 uA at rest, against 9.82 uA before
decoupling, and its recovery at ss_cold and Vcm 2.8 V takes 142.5 ns, against
137.9 ns before, 7.5 ns inside the 150 ns limit.

Results
-------

The figures of this section come from the sign-off simulation of 2026-12-25
on the schematic of the design before rrgm was laid out, when the reference
resistor was still solved for the branch current alone (section Reference
current). The section Extracted netlist gives every row of the committed
design on its schematic and on its extracted netlist::

    signoff sim signoff/rrcomp_sky130.toml rrin gm slew reference psrr startup decision recovery supply trip clamp offset fullswing --schematic -j 6

Later sections refer to it as the sign-off simulation of 2026-12-25. The
figures marked as before come from ``signoff run signoff/rrcomp_sky130.toml``
on the schematic of the design before decoupling, on the same day.

The gm bench sweeps Vcm from 0 to 3.3 V at vd of +5 mV and -5 mV with the
output held at 1.65 V, and the slew bench does the same at +400 mV and
-400 mV. The variations cover 0.2 to 3.1 V, and the prediction errors are the
greatest over Vcm of 0.5, 1.65 and 2.8 V (for the slewing current, over both
signs of vd).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm at 0.5, 1.65, 2.8 V (uS)
     - gm variation, before (%)
     - gm prediction error, before (%)
     - Slewing current at 1.65 V (uA)
     - Slew variation, before (%)
     - Slew prediction error, before (%)
   * - tt
     - 9.12, 9.08, 9.78
     - 5.29, 5.28
     - 2.07, 0.95
     - +1.008, -1.009
     - 1.59, 1.58
     - 2.06, 1.49
   * - tt_cold
     - 8.54, 8.74, 9.70
     - 7.26, 7.25
     - 1.92, 1.21
     - +0.826, -0.828
     - 2.01, 1.97
     - 1.87, 1.64
   * - tt_hot
     - 9.50, 9.24, 9.68
     - 3.43, 3.48
     - 2.37, 0.88
     - +1.214, -1.214
     - 1.31, 1.33
     - 2.30, 1.83
   * - ss_cold
     - 7.70, 7.85, 8.73
     - 7.41, 7.36
     - 1.75, 1.32
     - +0.735, -0.737
     - 2.11, 2.07
     - 1.57, 1.80
   * - ss_hot
     - 8.60, 8.34, 8.77
     - 3.63, 3.67
     - 2.24, 0.89
     - +1.083, -1.083
     - 1.33, 1.34
     - 1.99, 1.76
   * - ff_cold
     - 9.76, 10.02, 11.10
     - 7.24, 7.24
     - 2.01, 1.17
     - +0.964, -0.965
     - 1.88, 1.85
     - 2.11, 1.48
   * - ff_hot
     - 10.82, 10.54, 11.02
     - 3.40, 3.38
     - 2.39, 0.99
     - +1.413, -1.412
     - 1.30, 1.33
     - 2.48, 2.06

gm_variation (limit 20%, stretch 10%), gm_prediction and slew_prediction
(15%) and the project row reference_current (15%) are met at every corner,
and so is the stretch row on the slew variation (5%). They stay on the
pending list until they are met on the extracted netlist of a drawn rrgm,
which they now are (section Extracted netlist).

The variations barely moved with the change. The prediction errors rose by
about one point, and the tool now predicts the unit current 1.0% low at tt
(0.4989 uA against 0.504 uA, half the simulated slewing current).

Supply rejection
----------------

The psrr bench holds the output at 1.65 V and both inputs at the row's Vcm,
and takes the output current per volt of vd and per volt on vdd from two AC
sweeps. The locked row psrr_10k (at least 50 dB) and the stretch row
psrr_100k (60 dB) run at Vcm of 0.5, 1.65 and 2.8 V at every corner. The
figures come from the sign-off simulation of 2026-12-25, and the start-up
columns belong to the next section. The least figures are 96.6 dB at 10 kHz
(ff_hot, Vcm 2.8 V) and 79.7 dB at 100 kHz (ss_hot, Vcm 1.65 V), against
96.9 and 79.1 dB before decoupling.

.. list-table::
   :header-rows: 1

   * - Corner
     - PSRR at 10 kHz, Vcm 0.5, 1.65, 2.8 V (dB)
     - PSRR at 100 kHz (dB)
     - Start-up error, settling after the 1 us ramp (%, us)
     - Start-up error after the 1 ms ramp (%)
   * - tt
     - 100.3, 100.7, 98.4
     - 81.7, 81.4, 90.6
     - 0.0823, 8.06
     - 0.0001
   * - tt_cold
     - 100.2, 101.0, 99.5
     - 81.5, 81.8, 92.3
     - 0.0580, 7.64
     - 0.0000
   * - tt_hot
     - 100.1, 100.2, 96.7
     - 81.4, 80.8, 86.2
     - 0.1127, 8.50
     - 0.0001
   * - ss_cold
     - 99.6, 100.3, 99.3
     - 80.7, 80.4, 92.0
     - 0.0916, 8.34
     - 0.0002
   * - ss_hot
     - 99.5, 99.5, 96.7
     - 80.7, 79.7, 86.9
     - 0.1486, 8.87
     - 0.0000
   * - ff_cold
     - 101.0, 101.7, 99.6
     - 82.5, 83.2, 92.6
     - 0.0414, 7.28
     - 0.0001
   * - ff_hot
     - 100.8, 100.8, 96.6
     - 82.4, 82.0, 85.3
     - 0.0778, 7.98
     - 0.0000

The nominal circuit is symmetric, so these figures say little about a real
part. The project row psrr_10k_mismatch repeats the 10 kHz row over 30
fixed-seed mismatch samples at tt at each of the three Vcm. Its least value is
73.1 dB (Vcm 1.65 V, sample 3), 23 dB above the limit, against 73.8 dB before
decoupling.

**Second simulation.** ``python3 benches/review/psrr_transient.py`` builds
one deck at tt, Vcm 1.65 V, on mismatch sample 1, that runs the AC sweeps of
the bench and then two transients of 1 ms: a sine of 2 mV at 10 kHz on vd,
and a sine of 20 mV at 10 kHz on vdd. It reads the output current's amplitude
at 10 kHz over the last four whole periods with a lock-in, and checks that
the four periods before them give the same figure. Run on 2026-12-25 on the
design before decoupling, the AC figure is 76.42 dB and the
transient gives 76.41 dB, 0.01 dB apart (a factor of 2 would be 6 dB), and the
inverted ratio lands 153 dB away. On the nominal circuit (``--seed 0``) the
two give 101.58 and 101.57 dB.

**Supply paths.** The figures of this paragraph were taken once, outside the
project's benches with throwaway copies of the deck, on the design before the
mirror was resized (mirror at 1.45/10 um, MB1 and MB4 trimmed), and were not
repeated on the resized or the decoupled design. On the nominal circuit at tt
and Vcm 1.65 V, every bias node follows its own rail to within about 1% at 10 kHz (biasp
moves 3.8 mV per volt against vdd, bias1 8.4 mV, bias2 4.9 mV against vss),
and the output current was 0.06 nA per volt on vdd (0.076 nA per volt on the
resized design, from the second simulation). The largest disturbance is at
the p input pair: its inputs are referred to ground, so about 0.78 V per volt
of the ripple appears across its tail sources. With mismatch (sample 1,
1.44 nA per volt, 1.40 nA on the resized design) about half of the output
current comes through the
3.8 mV per volt left on biasp: holding biasp to follow vdd exactly halves it,
holding nr cuts it to 0.83 nA, and holding bias1 or bias2 changes nothing.
A linear fit of the sample's threshold shifts against the sensitivity of each
device (1 mV on each gate in turn) gives 1.41 nA per volt, against
1.44 nA simulated, so threshold mismatch explains the sample. The p input
pair MP1 and MP2 dominates (0.36 nA per volt per mV), then the n input pair
MN1 and MN2 (0.17), the folding sources MSP1 and MSP2 (0.09) and the mirror
sources MSN1 and MSN2 (0.07), while the cascodes and the bias devices give
under 0.002. Each device's threshold spread in the model library is 8.2 mV um
(n) or 12 mV um (p) over the square root of its area, so a pair differs by
sqrt(2) times that (11.6 and 17.0 mV um, the coefficients that the sizing
of rrin holds).
Weighted by these spreads, the sensitivities gave a typical 0.68 nA per volt,
about 83 dB, consistent with 74 dB as the least of 30 samples. The resize
narrows the spread of the mirror sources by a factor of 1.4, and they have the
smallest of the four sensitivities above, so the typical figure can move only
a little.

No row falls short, so no path was changed. Should the figure need to rise,
the first step is longer and wider input pairs (less threshold mismatch),
then a cleaner biasp.

Start-up
--------

The startup bench ramps the supply from 0 to 3.3 V in 1 us and in 1 ms, with
the inputs and the output held at half the supply, and reads the reference
current from the voltage on rref_top 20 us after the end of the ramp. The
project row startup requires it within 5% of its value at the operating
point at 3.3 V, at every corner and on both ramps. The table above gives the
figures of the sign-off simulation of 2026-12-25. On the 1 us ramp the
reference ends the ramp at 1.7 to 2.05 times its final current and settles
within 5% in 7.3 to 8.9 us, about twice as long as the 3.4 to 4.2 us before
decoupling. On the 1 ms ramp it follows the supply and is already within 5% at
the end of the ramp. The project row startup_mismatch repeats both ramps over
30 fixed-seed mismatch samples at tt, and the greatest error is 0.127%
(0.003% before decoupling).

The same runs save Bias1, Bias2, biasn and biasp. A decoupled bias net
settles as a slew from its own branch and can still be low after the
reference has settled. The project row startup_bias therefore requires each
of the four within 5% of its own level at the operating point, 20 us after
the end of the ramp, at every corner and on both ramps, and
startup_bias_mismatch repeats it over the 30 samples. The post prints these
figures, and writes the net with the greatest error, its level and its
steady level to ``post.log``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - startup.bias_err_pct
     - the greatest of ``100 |V - V_steady| / V_steady`` over the four nets
       at the end of the run
   * - startup.bias1_err_pct, bias2_err_pct, biasn_err_pct, biasp_err_pct
     - the same error for each net
   * - startup.bias1_settle_us (and the three others), bias_settle_us
     - the time from the end of the ramp to the last moment outside 5% for
       each net, and the latest of the four, left out where a net ends
       outside its band

In the sign-off simulation of 2026-12-25 the greatest error is 0.080% (Bias1
at ss_hot on the 1 us ramp), and 0.062% over the 30 samples (sample 12 on the
1 us ramp). On the 1 us ramp Bias1 settles last at every corner, 5.4 to 6.9 us
after the ramp, still ahead of the reference. Section Decoupling capacitors
gives the settling time of each net. Before decoupling, run with ``signoff
sim signoff/rrcomp_sky130.toml startup --schematic`` on the cells of commit
34ffebc, the greatest error was 0.0087% (Bias1 at tt_cold on the 1 us ramp)
and 0.0126% over the samples, and Bias1 settled last, 2.2 to 3.1 us after the
ramp.

The 1 ms ramp runs with a time step of a thousandth of the ramp and at most
1/500 of the run, so it takes about 2 s of ngspice time, about the same as the
1 us ramp.

The fault startup_removed leaves MSU1, MSU2 and MSU3 out of the netlist. The
operating point still finds the running reference, but on both ramps and at
every corner the transient stays in the zero-current state, with an error of
99.97 to 100%, so the start-up row catches it. No corner starts without the
branch. These figures are those of the design before decoupling.

An earlier start-up branch, a p diode and an n diode in series from biasp to
nr, was replaced after a transient run at ss, -20 C on a 1 ms ramp left the
reference under 1 nA at the end of the ramp. The diodes stopped conducting at
about 1.8 V across them, well before the reference reached its operating
point of about 1 V across the same nodes.

Bias-net kick
-------------

Bias1, Bias2, biasn and biasp are each fed by a branch of 0.11 to 0.5 uA. A
1 ns step of the input moves the nodes around them by several hundred
millivolts, and the capacitances of the devices on each net carry part of
that swing onto it. This section gives the kicks of the design before
decoupling and the paths that carry them. The capacitors that now hold every
net, and the kicks with them in place, are given in section Decoupling
capacitors.

The recovery bench of rrcomp saves all four nets at its three levels of Vcm,
and its post prints one kick figure per net:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - recovery.kick_bias1_mv, kick_bias2_mv, kick_biasn_mv, kick_biasp_mv
     - the largest excursion of the net from its value just before a step
       of vd, up to the next step, as a magnitude in mV over the three
       levels and the three steps
   * - recovery.kick_max_mv
     - the greatest of the four

The post also writes the signed kick of every level and step, with its time
after the step, to its standard error (``post.log`` of each run folder). The
project row ``bias_kick`` holds kick_max_mv within 20 mV at every corner.
Without decoupling it was missed at every corner, by the Bias1 kicks in the
table below. With the capacitors the greatest kick is 16.0 mV (Bias1 at tt)
in the sign-off simulation of 2026-12-25, and the row is met at every
corner.

**Kicks before decoupling.** The figures below come from the recovery runs
of ``signoff run signoff/rrcomp_sky130.toml`` on the schematic, 2026-12-25, on
the design before decoupling. You get the same runs alone with ``signoff sim
signoff/rrcomp_sky130.toml recovery --corner
tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 2``. The signs
are those of the worst kick. The last column gives the kicks of the case in
the plan (illrail architecture, section Current summer and bias network), Vcm
1.65 V and the step from +400 to -40 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias1 (mV)
     - Bias2 (mV)
     - biasn (mV)
     - biasp (mV)
     - Bias1, Bias2 at 1.65 V, first step (mV)
   * - tt
     - +209.1
     - -177.7
     - -9.8
     - -2.2
     - -141.2, +58.7
   * - tt_cold
     - +193.9
     - -173.6
     - +8.3
     - -1.9
     - -136.2, +55.2
   * - tt_hot
     - +194.2
     - +170.6
     - -12.3
     - -2.4
     - -144.9, +59.7
   * - ss_cold
     - +186.4
     - -172.2
     - +8.8
     - -1.9
     - -135.2, +54.6
   * - ss_hot
     - +198.2
     - +175.6
     - -12.3
     - -2.3
     - -147.0, +58.8
   * - ff_cold
     - +194.6
     - -175.5
     - -8.5
     - -2.1
     - -135.4, +56.5
   * - ff_hot
     - +184.0
     - +165.7
     - -13.0
     - -2.5
     - -141.2, +60.4

At every corner the worst Bias1 and Bias2 kicks come at Vcm 0.5 V on the
step from -40 to -400 mV, which does not reverse the decision. Bias1 rises
and peaks 8 to 13 ns after it. Bias2 swings both ways on that step. It rises
by 145 to 176 mV within 3 to 5 ns and then falls 150 to 178 mV below its
level 33 to 43 ns after the step. The fall is the larger at tt and the cold
corners, the rise at the hot corners. The worst biasn kick, 8.3 to 13.0 mV,
also comes at Vcm 0.5 V. It is a fall 29 to 115 ns after a reversal, except at
tt_cold and ss_cold, where a rise 5 ns after the step from -40 to -400 mV is
larger by less than 1 mV. The worst biasp kick is a fall 5 to 11 ns after the
step from -40 to -400 mV, at Vcm 2.8 V (1.65 V at ss_cold). Every net returns
to within 0.3 mV of its level before the next step, so the figures are kicks
and not shifts of the operating point. After its worst kick at tt, Bias1 is
back within a tenth of it 49 ns after the step, Bias2 after 105 ns and biasn
after 0.6 us. Every reversal of the run, two at each level and corner, is a
clean decision.

On the step from -40 to -400 mV at Vcm 0.5 V, q must stay low, but at the hot
corners it rises above VDD/2 for 4 to 6 ns, to 1.93 V (tt_hot), 1.86 V
(ss_hot) and 2.11 V (ff_hot), 31 to 39 ns after the step. At the other
corners it reaches 0.15 to 0.64 V. The pulse comes as x swings back below
its level (by 0.57 to 0.62 V at its lowest), at the moment Bias2 falls. The
run before the resize (commit 07ebf38) shows the same pulse, up to 2.40 V at
ff_hot. The project row ``no_false_edge`` of rrcomp counts these crossings
on the decision row's transient at all 13 levels, and before decoupling it
was not met at four of them. In the sign-off simulation of 2026-12-25 the
decision post reads the largest move of q in that window as 1.41 V at
tt_hot, 1.38 V at ss_hot and 1.69 V at ff_hot, and the row is missed only at
ff_hot and Vcm 0.5 V, with two crossings. The capacitors lower the pulse but
do not remove it (see the rrcomp guide, section Results).

The plan quotes a second simulation at tt, Vcm 1.65 V, on the step from
+400 to -40 mV, in which Bias1 fell by 145 mV and Bias2 rose by 36 mV within
2 ns while fp1 fell by 0.65 V. The recovery bench gives -141.2 mV and
+58.7 mV, both 2 ns after the step, with fp1 0.67 V below its level at that
moment (0.81 V at its lowest, 1 ns after the step). Bias1 agrees with the
plan to within 4 mV. Bias2 rises 23 mV more than the plan says, because MB4
was 8.94 um wide in that design instead of 35.88 um, so Bias2 carried 41 fF
instead of 79 fF and the same rise of fn2 moved it further. The run before
the resize gave +36.4 mV.

**Coupling path.** ``PYTHONPATH=. python3 benches/review/bias_kick.py
--corner tt`` runs the recovery stimulus on the cell netlists outside CI. It
takes the capacitance matrix of every device on the four nets from an
operating point in each held state of vd (the intrinsic terms of the model,
its gate overlaps and its junctions), measures the impedance of each net
with an AC current into it, and saves the same capacitances along the
transient. For each kick it prints the node swings at the moment of the
peak, the charge C dV of every coupling, and two estimates. The first is the
sum of C dV with the capacitances of the state before the step, divided by
the net's own capacitance. The second integrates C dV / C along the
simulated path and adds the charge that the net's own branch returns. The
model reports its intrinsic capacitances for its own drain and source, which
trade places while Vds is negative, so the script swaps them back for a
device that runs reversed. It was run with ``--corner
tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot`` on 2026-12-25 on the
design before decoupling, and took 2 min 25 s with two ngspice
runs at a time. Its kicks agree with the bench's to within 0.5 mV, except at
ss_hot, Vcm 2.8 V, after the step from -400 to +40 mV, where Bias1 rises and
falls by 93 mV and the two runs pick opposite signs. For the 132 kicks above
10 mV at the seven corners, the path integral matches the simulated kick to a
median of 0.8% and to within 9.0% for every one (Bias1 at ff_hot, Vcm
1.65 V), so the couplings below account for the kicks. The estimate with the
capacitances before the step lies between 0.45 and 2.5 times the simulated
kick. It is closest for a rising Bias1 (0.92 to 1.28 times) and too large for
a falling Bias1 (1.20 to 2.5 times), for the reason given under Bias1. It is
too large for a rising Bias2 (1.04 to 1.53 times) and too small for a falling
Bias2 (0.57 to 1.02 times), because the net's own branch takes charge off it
as it rises, and too small for biasn (0.45 to 0.76 times). At tt the script
gives the following for the state before the first step at Vcm 1.65 V:

.. list-table::
   :header-rows: 1

   * - Net
     - Branch
     - Gates on the net
     - C (fF)
     - R at 10 Hz (Mohm)
     - R C (ns)
   * - Bias1
     - MF1 (I/4) into MB11 and MB10
     - MCP1, MCP2, MB11
     - 23.3
     - 1.38
     - 32
   * - Bias2
     - MF2 (0.225I) into MB4 and MB1
     - MCN1, MCN2, MB4, MSU2
     - 41.0
     - 1.34
     - 55
   * - biasn
     - MFN (I) into MBN
     - MTN1 to MTN3, MBN, MF1, MD7
     - 519
     - 0.34
     - 177
   * - biasp
     - MR3 in the reference loop
     - MSP1, MSP2, MTP1 to MTP3, MR3, MR4, MFN, MF2, MD8
     - 2412
     - 0.63
     - 1511

The light nets are the cascode gates Bias1 and Bias2. Each net follows the
nodes it couples to, in the same direction, and the kick is largest where
the moving node sees a large share of the net's capacitance.

*Bias1.* The gate-source capacitance of MCP1 and MCP2 (7.7 to 8.4 fF each,
a third of the net each) ties Bias1 to fp1 and fp2. While the cascodes are
saturated, their gate-drain capacitance is only the overlap (1.5 fF) to md
and x. In the case of the plan fp1 falls 0.67 V, so MCP1 alone moves Bias1
by 7.7 fF x -0.67 V / 23.3 fF = -222 mV, and all couplings together by
-257 mV, against -141.2 mV simulated. The estimate is too large because
MCP1 turns off as fp1 falls towards Bias1 (its Vsg drops from 1.31 to
0.79 V), and its intrinsic capacitance collapses. Along the path MCP1 moves
Bias1 by -99 mV, MCP2 by -58 mV and MB11, which a falling Bias1 turns on
harder, returns +14 mV, for -148 mV in all. The worst kick has a different
path. At Vcm 0.5 V only the p pairs conduct, and the step from -40 to
-400 mV drives x up by 0.85 V before MD4 takes the current, and lifts fp2 by
0.28 V and fp1 by 0.17 V. The four largest couplings carry 2.34 fC (MCP2,
8.39 fF from fp2), 1.40 fC (MCP1, 8.34 fF from fp1), 1.27 fC (MCP2, 1.48 fF
from x) and -0.10 fC (MCP1, from md), which on 23.8 fF give +206 mV, and all
couplings give +211.0 mV, against +209.1 mV simulated 11 ns after the step.
Along the path MCP2 carries most of it through its drain (+130 mV), because
its gate-drain capacitance grows as x approaches fp2 and MCP2 leaves
saturation. A rising Bias1 turns MB11 off, so only the 0.125 uA of MF1 pulls
it back, -34 mV by the peak.

*Bias2.* The gate-source capacitance of MCN1 and MCN2 (9.6 to 9.9 fF each,
a quarter of the net each) ties Bias2 to fn1 and fn2, and that of MB4
(8.9 fF) ties it to nb1. In the case of the plan fn2 rises 0.30 V, which
gives 9.6 fF x 0.30 V / 41.0 fF = +70 mV, and +71.5 mV with all couplings,
against +58.7 mV simulated. The worst kicks come at Vcm 0.5 V on the step
from -40 to -400 mV, first as a rise and then as a fall. At tt_hot, 5 ns
after the step, fn1 has risen 0.51 V, fn2 0.32 V, x 0.76 V and nb1 0.07 V:
(9.7 x 0.51 + 9.7 x 0.32 + 1.7 x 0.76 + 8.4 x 0.07) fC / 40.3 fF = +243 mV,
+238 mV with all couplings, against +170.6 mV simulated. Along the path the
kick comes to +169 mV, of which the branch takes back 53 mV, because a Bias2
above its level turns the diode stack on harder. At tt MB4 carries 0.75 uA
3 ns after the step, 6.6 times the 0.1125 uA of MF2. Then x swings back
0.62 V below its level, fn1 and fn2 fall 0.16 and 0.17 V below theirs, and
Bias2 reaches -177.7 mV at tt 39 ns after the step, while MB4 carries only
8 nA. The couplings at that moment give -104 mV with the capacitances before
the step. Along the path MCN2 gives -68 mV (from fn2) and -30 mV (from x),
MCN1 -10 mV (from fn1) and +17 mV (from md), and the branch -80 mV, the
charge that the diode stack drew off during the rise less what MF2 has
returned since, for -176 mV in all. Before the resize, when MB4 was 35.88 um
wide and Bias2 carried 79 fF, the same step gave a rise of 143 mV and a fall
of 96 mV at tt.

*biasn.* MD7 couples ns to biasn through its drain. With ns at 0.43 V
(vd of +400 mV) MD7 sits near the edge of saturation with 21.8 fF from drain
to gate, and with ns at 0.72 V (vd of -40 mV) only 2.3 fF remain. The n
tails of rrin couple their drains ns1 and ns2 (the sources of the n pairs)
the same way. The worst kick at tt, -9.8 mV at Vcm 0.5 V 31 ns after the
step from +400 to -40 mV, comes from ns2 falling 0.35 V (MTN3, -8.3 mV along
the path) and ns1 falling 16 mV across the 59 fF of MTN1 and of MTN2 (-1.5 mV
each), less +1.1 mV returned by MBN. MD7 adds little, because ns has barely
moved by then. The estimate with the capacitances before the step is only
-4.2 mV, because MTN3 enters triode as ns2 falls to 0.28 V, and its
drain-gate capacitance rises from 2.4 to 35 fF by the peak. On the next step
ns rises by 0.65 V at the peak, but with MD7 saturated that moves biasn by
only +7.3 mV, of which MD7 gives +1.5 mV. The 0.50 to 0.58 pF on biasn keeps
its kicks small.

*biasp.* MD8 runs in triode with its drain ps near 3.25 V, so its
drain-gate capacitance is large (28 fF), but at the peaks of the biasp kicks
at tt ps moves by at most 0.11 V (down, at Vcm 0.5 V on the step from -40 to
-400 mV), and biasp carries 2.4 to 2.6 pF of gates, mostly the folding
sources MSP1 and MSP2 (14.96 by 20 um each), the p tails and the reference.
In that case MD8 moves biasp by 28 fF x -0.11 V / 2411 fF = -1.3 mV, against
-1.5 mV simulated. The worst kick at tt, -2.2 mV at Vcm 2.8 V, comes through
the drains of MSP1 and MSP2 (fp1 and fp2 falling 0.47 and 0.45 V across
3.4 fF each) and the tails MTP1 and MTP2, with MD8 adding little. The design
review estimated 27 to 48 mV on biasp from a swing of 0.3 to 0.7 V on ps.
The measured swing is at most 0.11 V, and the 28 fF of MD8 face 2.4 pF, so
the worst kick over the corners is 2.5 mV (ff_hot). Both folding sources
share biasp, so a kick of 2.5 mV moves their currents by about 1.5% (gm/ID
of 5.9) in the same direction, which does not reverse the summer's output.

No capacitor was added for these figures. The mirror was resized for the
offset, and MB1 and MB4 changed with it, not for the kicks. The plan gives
each of the four nets a decoupling capacitor sized from its measured kick,
and the next section describes them.

Decoupling capacitors
---------------------

Each bias net has a MOS capacitor to the rail that it is referred to, so that
the charge that a step of the input couples onto the net is spread over a
larger capacitance. The kit's MOS varactors are 1.8 V devices, so the
capacitors are g5v0d10v5 transistors with drain, source and body tied to the
rail. The capacitances below are the tool's estimates.

.. list-table::
   :header-rows: 1

   * - Net
     - Capacitor
     - Model
     - Rail
     - W/L (um)
     - Own gates (fF)
     - Capacitor (fF)
   * - Bias1
     - CB1
     - pfet_g5v0d10v5
     - vdd
     - 8.9/10
     - 26.2
     - 243.9
   * - Bias2
     - CB2
     - nfet_g5v0d10v5
     - vss
     - 12.39/10
     - 190.1
     - 349.4
   * - biasn
     - CBN
     - nfet_g5v0d10v5
     - vss
     - 0.42/10
     - 338.0
     - 11.8
   * - biasp
     - CBP
     - pfet_g5v0d10v5
     - vdd
     - 0.42/10
     - 2196.4
     - 11.5

**Sizing rule.** The charge that a step couples onto a net is taken as held,
so a kick shrinks as the capacitance of the net grows. A kick V_then
measured on a net of capacitance C_then sets the capacitor C_decap by

    V_then C_then = V_target (C_own + C_decap)

where C_own is the capacitance of the net without its capacitor in the design
being sized. The tool takes the greatest kick over the corners. It counts
every gate on the net inside rrgm and rrin at two thirds of the kit's
inversion capacitance per area, 2.82 fF/um2 for nfet_g5v0d10v5 and
2.74 fF/um2 for pfet_g5v0d10v5. These are the model's cgg of a 10 by 10 um
device at 2 V, with drain, source and body tied, at tt, and
``tests/test_decaps.py`` checks them against ngspice within 2%. The target is
16 mV (``decap_kick_mv``), which leaves 4 mV of the 20 mV of the bias_kick
row for extraction. The channel is 10 um long (``decap_length_um``), and the
width is rounded up on the 10 nm grid and never falls under 0.42 um. For
Bias1 the record holds 15.94 mV at tt on 270.9 fF, which asks for
15.94 x 270.9 / 16 - 26.2 = 243.7 fF, drawn as 8.9 um. The own gates of
biasn and biasp already hold their recorded kicks under the target, so the
rule asks for no capacitance there and each net gets the smallest device.

**Kick record.** The kicks come from ``designs/sky130/kicks.toml``, which
``illrail size`` reads, so a fresh sizing rebuilds the committed capacitors.
The record names the run that made it, and holds each net's whole
capacitance in the design that was run (own gates and capacitor, by the
tool) and the four kick figures of the recovery post at every corner. To
write it again, run the recovery bench at the seven corners on the design
file at hand, for example with ``signoff sim signoff/rrcomp_sky130.toml
recovery --schematic --out OUT``, and then::

    python3 -m illrail.decaps OUT/spec/recovery --run "COMMAND, DATE, DESIGN"

where ``OUT/spec/recovery`` holds one run folder per corner. The tool takes
the capacitances from the design file (``--design``, by default
``designs/sky130/rrcomp.json``), so that file must be the one that was run.
Run ``illrail size`` and ``make design`` afterwards.

The committed capacitors took two records, each from ``signoff sim`` of the
recovery bench on the schematic at the seven corners on 2026-12-25. The first
came from the design without capacitors, with worst kicks of 209.1, 177.7,
13.0 and 2.5 mV on Bias1, Bias2, biasn and biasp. It gave 316 fF on Bias1
and 368 fF on Bias2, and kicks of at most 16.1 mV. The reference change and
the new refinement trims then widened MB4 to 90.04 um, so the same record
asked for less on Bias2 (226.3 fF, with 244.7 fF on Bias1). The tool counts
the gate of MB4 in full, although its source nb1 moves with Bias2 (see the
capacitance check below), and that design kicked Bias2 by 20.7 mV at tt. The
record was written again from that run, and it gives the committed sizes.

**Inversion.** A MOS capacitor keeps its capacitance only in strong
inversion. At every corner the tool reads the inversion coefficient of each
capacitor from the tables at the voltage across it, which is the net's level
by the tables, and refuses a design in which one falls under 10. Its message
names the net and says that the net needs the kit's MIM capacitor. The design
file keeps the coefficients under ``rrgm.corners`` (``decap_inversion``).
biasn and biasp lie closest to their rails, so CBN and CBP have the lowest.

.. list-table::
   :header-rows: 1

   * - Corner
     - CB1 (Bias1)
     - CB2 (Bias2)
     - CBN (biasn)
     - CBP (biasp)
   * - tt
     - 347.6
     - 215.3
     - 21.8
     - 22.7
   * - tt_cold
     - 528.1
     - 317.6
     - 18.0
     - 22.4
   * - tt_hot
     - 219.7
     - 153.5
     - 28.7
     - 22.3
   * - ss_cold
     - 542.8
     - 337.0
     - 16.6
     - 20.4
   * - ss_hot
     - 226.1
     - 162.8
     - 26.5
     - 20.4
   * - ff_cold
     - 515.4
     - 301.4
     - 20.3
     - 25.3
   * - ff_hot
     - 215.5
     - 150.0
     - 33.0
     - 25.3

**Kicks with the capacitors.** The sign-off simulation of 2026-12-25 gives
the following greatest kicks, with their signs and the Vcm level at which
they occur.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias1 (mV)
     - Bias2 (mV)
     - biasn (mV)
     - biasp (mV)
   * - tt
     - +16.0 (0.5 V)
     - +14.9 (0.5 V)
     - -9.6 (0.5 V)
     - -2.3 (2.8 V)
   * - tt_cold
     - +15.1 (0.5 V)
     - +13.9 (0.5 V)
     - -8.0 (0.5 V)
     - -2.1 (2.8 V)
   * - tt_hot
     - +15.1 (0.5 V)
     - +14.5 (0.5 V)
     - -12.1 (0.5 V)
     - -2.5 (2.8 V)
   * - ss_cold
     - +15.5 (0.5 V)
     - +13.7 (0.5 V)
     - +8.5 (0.5 V)
     - -2.1 (1.65 V)
   * - ss_hot
     - +15.1 (0.5 V)
     - +14.7 (0.5 V)
     - -12.2 (0.5 V)
     - -2.4 (2.8 V)
   * - ff_cold
     - +15.3 (0.5 V)
     - +14.1 (0.5 V)
     - -8.4 (0.5 V)
     - -2.2 (2.8 V)
   * - ff_hot
     - +15.2 (0.5 V)
     - +14.1 (0.5 V)
     - -12.8 (0.5 V)
     - -2.6 (2.8 V)

The row ``bias_kick`` is met at every corner, with 16.0 mV at most (Bias1 at
tt). The worst Bias1 kick is a rise at Vcm 0.5 V, 9 to 11 ns after the step
from -40 to -400 mV, except at tt_cold and ss_cold, where a rise 99 to 110 ns
after the reversal from -400 to +40 mV is larger by up to 1.7 mV. The worst
Bias2 kick is the rise 5 ns after the step from -40 to -400 mV at Vcm 0.5 V
at every corner, and the late fall that set it before decoupling is now
smaller. The biasn and biasp kicks stay within 0.3 mV of their figures before
decoupling, and they come at the same levels of Vcm. Bias2 ends under the
16 mV that the rule aims at, likely because the tool overstates the net by
about the same amount in the recorded design and in this one, so the
capacitor added between them is a larger step in the real net than in the
estimate.

**Settling after start-up.** A net with a capacitor settles as C dV / I from
its own branch after the supply ramp. The startup posts of the sign-off
simulation of 2026-12-25 give the following times from the end of the 1 us
ramp to the last moment outside 5%. On the 1 ms ramp every net is within 5%
at the end of the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias1 (us)
     - Bias2 (us)
     - biasn (us)
     - biasp (us)
     - Greatest error 20 us after the ramp (%)
   * - tt
     - 6.13
     - 2.35
     - 5.16
     - 3.48
     - 0.043
   * - tt_cold
     - 5.88
     - 3.19
     - 4.37
     - 2.90
     - 0.032
   * - tt_hot
     - 6.44
     - 5.01
     - 6.06
     - 4.09
     - 0.057
   * - ss_cold
     - 6.70
     - 3.26
     - 4.81
     - 3.30
     - 0.054
   * - ss_hot
     - 6.89
     - 5.00
     - 6.26
     - 4.20
     - 0.080
   * - ff_cold
     - 5.39
     - 2.36
     - 4.25
     - 2.83
     - 0.020
   * - ff_hot
     - 5.96
     - 4.83
     - 5.75
     - 3.90
     - 0.039

CB1 holds Bias1 near vdd while the supply ramps (3.27 V at the end of the
ramp at tt, against 0.925 V at the operating point), and MF1 then pulls it
down with I/4. C dV / I gives 270 fF x 2.35 V / 0.125 uA = 5.1 us, against
6.1 us simulated at tt. CB2 holds Bias2 near vss (0.22 V at the end of the
ramp at tt). Every net settles before the reference, which takes 7.3 to
8.9 us (section Start-up).

**Capacitance check.** ``PYTHONPATH=. python3 benches/review/bias_kick.py
--corner tt`` was run on 2026-12-25 on the committed design and took 36 s.
It measures each net's capacitance from its impedance at 1 GHz, here at
Vcm 0.5 V in the state before the first step, and its path integral follows
all 36 kicks at tt to within 0.7 mV of the bench.

.. list-table::
   :header-rows: 1

   * - Net
     - Measured (fF)
     - Tool, own gates and capacitor (fF)
     - Tool against measured (%)
   * - Bias1
     - 268.2
     - 270.1
     - +0.7
   * - Bias2
     - 446.4
     - 539.5
     - +20.9
   * - biasn
     - 491.5
     - 349.8
     - -28.8
   * - biasp
     - 2134.1
     - 2207.9
     - +3.5

The tool reads Bias2 21% high, because the gate of MB4 sees nb1 move with
it, so part of its 169 fF does not hold Bias2. The measurement on biasn
includes MD7 in rrcomp (3.16 by 20 um), which the tool leaves out. Counted
at the same rule, MD7 adds 118.8 fF, which brings the estimate to 468.6 fF,
4.7% under the measurement.

Refinement
----------

The trims in the design file come from ``illrail refine --kit sky130 --jobs 4``
of 2026-12-25 on the committed design, whose resistor is solved through the
drawn copies (3 min 13 s). It trimmed the unit current by -0.37%, after which
MTP3 carried 0.4999 uA at tt against 0.5018 uA, and kept MB1 at 0.7 and MB4
at 2. MB4 is then 91.2 um and the resistor segments 29.17 um, and the least
room after the trim is 19.1 mV at ss_cold. The rest of this section describes
the refinement before that change, whose results it repeats closely.

``illrail refine`` was run on 2026-12-25 on the design with the reference
branches at I/2, sized without trims, with the resistor solved once for the
branch current. It took 5 min 11 s. Refinement now measures the unit current in the p
tail MTP3, because the reference branches no longer carry I. It first trimmed
the unit current by +2.93%, after which MTP3 carried 0.5008 uA at tt against
0.4858 uA. With the resistor changed, the Bias2 search of the tool chose MB1
at 1.12 um and MB4 at 45.02 um (1.52 and 21.21 um without the trim), and the
width factors were tried on that design. On the coarse grid MB1 at 0.7 with
MB4 at 2 left the most room, 18.8 mV, against 11.4 mV for the untrimmed
widths. No pair of the fine grid around it did better, and the next was MB1
at 0.763 with MB4 at 1.84 (17.9 mV). The pair gains 7.4 mV, more than the
2 mV that a trim must gain, so MB1 is drawn at 0.78 um and MB4 at 90.04 um.
The MB4 factor of 2 lies at the end of the trim range, which refinement
notes, so the ridge of narrower MB1 and wider MB4 could not be followed
further. The room is the least Vds less Vdsat of the mirror sources and
cascodes over seven input states, and refinement printed these figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Room before (mV)
     - Room after (mV)
     - I in MTP3 before (uA)
     - I after (uA)
     - gm variation before (%)
     - gm variation after (%)
   * - tt
     - 51.5
     - 42.9
     - 0.4858
     - 0.5008
     - 5.32
     - 5.29
   * - tt_cold
     - 26.5
     - 21.4
     - 0.3988
     - 0.4111
     - 7.29
     - 7.26
   * - tt_hot
     - 66.0
     - 70.4
     - 0.5849
     - 0.6031
     - 3.47
     - 3.43
   * - ss_cold
     - 24.9
     - 18.8
     - 0.3552
     - 0.3661
     - 7.43
     - 7.41
   * - ss_hot
     - 82.7
     - 68.1
     - 0.5219
     - 0.5379
     - 3.67
     - 3.63
   * - ff_cold
     - 29.4
     - 24.7
     - 0.4646
     - 0.4791
     - 7.23
     - 7.23
   * - ff_hot
     - 14.3
     - 21.7
     - 0.6807
     - 0.7021
     - 3.38
     - 3.40

The least room rises from 14.3 mV at ff_hot to 18.8 mV at ss_cold, and the
next are 21.4 mV (tt_cold) and 21.7 mV (ff_hot). By the tables the trimmed
Bias2 keeps only 25 mV from the upper bound of its window at ss_cold, under
the 30 mV of ``bias2_room_v``, so ``illrail size`` writes a warning into the
design file. The settled_headroom row of rrcomp reads a similar margin at
the end of each hold of the recovery bench, and its least value in the sign-off
simulation of 2026-12-25 is 18.3 mV, MCN1 at ss_cold and Vcm 2.8 V at the end
of the +400 mV hold. The gm rows barely move.

The refinement of the design before decoupling, with the reference branches
at I, trimmed the unit current by +1.41% and kept both widths. Its best pair,
MB1 at 0.92 with MB4 at 1.19, gained only 1.3 mV over the untrimmed widths
(23.6 against 22.3 mV), and its least room after the trim was 22.3 mV, that
of MSN2 at ff_hot with the inputs at opposite rails.

An earlier version of the refinement, whose room left out the opposite-rail
states, chose MB1 at 1.4 and MB4 at 0.7 on the design with the mirror at
1.45/10 um and left MSN2 with 7 mV at ff_hot with the inputs at opposite
rails, so those states were added. The coarse grid alone then kept the
untrimmed widths, because its best pair gained only 0.8 mV, so the fine grid
around the best coarse pair was added.

Inputs at opposite rails
------------------------

The ramp and the lead-off references of the converter put the inputs at
opposite rails in normal use (user guide of rrcomp, section Inputs at opposite
rails). The diversion pairs of rrin then conduct in reverse and pass current
from one folding node into the opposite mirror node. In rrgm the cascode on
the node that is driven turns off and chokes that path, and the block keeps a
DC operating point in which no bias level moves.

You get the figures below with ``python3 benches/review/rrgm_states.py
--corner tt,ss_cold,ff_hot --folder build/review/opposite_rails``, which was
run outside CI on 2026-12-25 on the netlists of the design before decoupling,
with MSN1 and MSN2 at 2.03/14 um (W/L), with the kit's models. The output is held at 1.65 V by a
bench source, and the reference state is vd of 0 at Vcm 1.65 V. The rise is
the supply current less that of the reference state at the same corner.
Voltages are in V and currents in uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - inp, inn
     - fp1, fp2
     - fn1, fn2
     - md
     - MCP1, MCP2
     - MCN1, MCN2
     - MSN1, MSN2
     - Supply, rise
   * - tt
     - 1.65, 1.65
     - 2.253, 2.256
     - 0.806, 0.807
     - 1.231
     - 0.978, 0.978
     - 0.978, 0.978
     - 1.224, 1.224
     - 5.721, 0
   * - tt
     - 3.25, 0.05
     - 2.232, 2.267
     - 0.824, 1.927
     - 1.094
     - 0.604, 1.237
     - 0.604, 0
     - 0.604, 0.608
     - 5.736, 0.015
   * - tt
     - 0.05, 3.25
     - 2.265, 1.591
     - 0.797, 0.767
     - 1.425
     - 1.237, 0
     - 1.237, 2.470
     - 2.472, 2.470
     - 5.758, 0.037
   * - ss_cold
     - 1.65, 1.65
     - 2.180, 2.182
     - 0.885, 0.886
     - 1.211
     - 0.739, 0.739
     - 0.739, 0.739
     - 0.924, 0.924
     - 4.352, 0
   * - ss_cold
     - 3.25, 0.05
     - 2.162, 2.192
     - 0.900, 1.868
     - 1.107
     - 0.457, 0.938
     - 0.457, 0
     - 0.457, 0.460
     - 4.368, 0.017
   * - ss_cold
     - 0.05, 3.25
     - 2.190, 1.674
     - 0.878, 0.853
     - 1.359
     - 0.938, 0
     - 0.938, 1.869
     - 1.869, 1.869
     - 4.383, 0.031
   * - ff_hot
     - 1.65, 1.65
     - 2.330, 2.333
     - 0.718, 0.719
     - 1.283
     - 1.335, 1.335
     - 1.335, 1.335
     - 1.670, 1.670
     - 7.767, 0
   * - ff_hot
     - 3.25, 0.05
     - 2.304, 2.346
     - 0.740, 1.994
     - 1.098
     - 0.822, 1.683
     - 0.822, 0
     - 0.822, 0.831
     - 7.781, 0.014
   * - ff_hot
     - 0.05, 3.25
     - 2.345, 1.503
     - 0.708, 0.670
     - 1.551
     - 1.683, 0
     - 1.683, 3.345
     - 3.370, 3.345
     - 7.812, 0.045

A current of 0 is under 0.03 pA. The plan (illrail architecture, section
Current summer and bias network) reports a study of the summer with ideal
folding sources and ideal cascode biases at the same corners. Its figures
compare with rrgm as follows, with I and d of that design's file (0.507 and
0.229 uA at tt, 0.388 and 0.162 uA at ss_cold, 0.686 and 0.325 uA at ff_hot).

.. list-table::
   :header-rows: 1

   * - Study
     - tt
     - ss_cold
     - ff_hot
     - Verdict
   * - fn2 about 2.0 V, MCN2 off (inp high)
     - 1.927 V, off
     - 1.868 V, off
     - 1.994 V, off
     - agrees
   * - fp2 near 1.6 V, MCP2 off (inn high)
     - 1.591 V, off
     - 1.674 V, off
     - 1.503 V, off
     - agrees
   * - MCP1 and the mirror at about I + d, 0.557 uA at every corner (inp high)
     - 0.604 uA, I + d is 0.736 uA
     - 0.457 uA, I + d is 0.550 uA
     - 0.822 uA, I + d is 1.011 uA
     - does not agree
   * - supply rise of about 0.03 uA, output held
     - 0.015 uA (inp high), 0.037 uA (inn high)
     - 0.017, 0.031 uA
     - 0.014, 0.045 uA
     - agrees with inn high, half of it with inp high

**Nodes.** The folding and mirror nodes are set by rrin and the cascodes,
which the study shares with rrgm, and the real bias networks hold their
levels. The script also prints Bias1, Bias2, biasp and biasn, and none of them
moves by 1 mV between the three states at any corner, so at DC they act as the
study's ideal sources. With inp high, Bias2 less fn2 is -0.06 V at tt,
+0.18 V at ss_cold and -0.33 V at ff_hot, well under the threshold of MCN2.
fn2 lies within 0.13 V of the study's 2.0 V, and fp2 within 0.1 V of its
1.6 V.

The mirror image is not symmetric. With inn high, rrin passes current from
fp2 into fn1, but fn1 feeds the mirror diode through MCN1, so fn1 stays at
0.67 to 0.85 V and MCN1 carries all of MSP1 (2I + d). The mirror then carries
twice the folding source, about 4I + 2d (2.47 uA at tt, 3.37 uA at ff_hot),
and MCP2 turns off instead. No n cascode turns off in that state, so you will
find no counterpart of fn2 near 2.0 V on fn1.

**Mirror current.** With inp high and MCN2 off, MSN2 carries only what rrin
passes from fp1 into fn2, and MSN1 carries what that leaves of MSP1 through
MCP1. The mirror makes the two equal, so each takes about half of the
folding source, that is I + d/2 (0.621 uA at tt). The simulated current is
97% of I + d/2 at all three corners, and the rest of what fp1 loses leaves
through the tails of rrin. Against I + d it is only 81% to 83%. The study's
0.557 uA at every corner follows from ideal folding sources at the tt value
of I. With the real reference, I follows the corner from 0.388 to 0.686 uA
and the mirror follows it from 0.457 to 0.822 uA. The study's figure fits
I + d/2 with I at 0.5 uA and the first sizing's floor of about 0.25I (section
Bias2 window), so the plan's "about I + d" reads as I + d/2. At opposite
rails the mirror never falls under 2.5 d (0.822 uA at ff_hot), and its least
current is 0.457 uA (ss_cold).

**Supply.** With inp high the folding sources do not change, and the rise of
0.014 to 0.017 uA is drawn by rrin. With inn high fp2 falls by 0.67 V at tt
(0.51 V at ss_cold, 0.83 V at ff_hot), and through the output conductance of
the real MSP2 the folding sources draw 0.014 uA more (0.010 uA at ss_cold,
0.018 uA at ff_hot), which the study's ideal sources cannot do. Together with
rrin's share this brings the rise to 0.031 to 0.045 uA, under 0.8% of the
supply current. The bench source takes 1.237 uA from the output with inp high
and gives it 2.470 uA with inn high (tt). In rrcomp the clamp carries that
current instead.

The section Operating points at the input extremes gives the same tt
states from its own run of the script.

Layout
------

``layout/rrgm.tcl`` draws rrgm from the design file around the rrin that
``layout/rrin.tcl`` has just written, so ``make layout`` builds
``build/gds/rrin.gds`` first. rrin is read from its GDS and placed unchanged
as a subcell. Its own devices are drawn with the kit's Magic generators,
grouped in rectangular tiles, each inside its own tap ring, and flattened
into the top cell. rrin keeps 4 um clear on every side, which is room for the
p-tap guard ring and the n-well ring that rrcomp draws around the input quads.
Only metal2 and metal4 cross that margin.

.. figure:: rrgm.png
   :width: 100%

   rrgm as drawn, rendered by ``make pictures``, with the device groups named
   (rrin on the left, the n devices below the metal4 channel, the p devices
   above it).

The tiles, from left to right, and their rows from the bottom up:

.. list-table::
   :header-rows: 1

   * - Tile
     - Rows
     - Matching
   * - n summer (p-tap ring)
     - MR1 and MR2_1 to MR2_4; MBN; MF1; MB1; MSN1, MSN2; MCN1, MCN2
     - MR2_1, MR2_2, MR1, MR2_3, MR2_4 in one row, MR1 at the centroid of the four copies. MSN1 and MSN2 share their source and sit side by side, and so do MCN1 and MCN2 (mirrored). Each of these rows has a dummy at both ends.
   * - n bias (p-tap ring)
     - MB4 as eight fingers; CB2; CBN; MSU1; MSU3
     -
   * - resistor (p-tap ring)
     - RR1 to RR8 as eight bars of res_high_po_0p35, 29.17 um long, 2.11 um apart, joined at alternate ends
     - one dummy bar at each end, both ends tied to vss
   * - p summer (n-tap ring in n-well)
     - MCP1, MCP2; MSP1, MSP2 in two rows; MR3, MR4
     - MSP1 and MSP2 are split into two fingers each, AB in the first row and BA in the second (common centroid), with a dummy at both ends of each row. MCP1 and MCP2 are mirrored side by side, and MR3 and MR4 share their source. Each row has a dummy at both ends.
   * - p bias (n-tap ring in n-well)
     - MFN; MF2; MB10; MB11; MSU2; CB1; CBP
     -

Every device of a row has the same width and length. When a width does not
split evenly on the 10 nm grid, the two rows of MSP1 and MSP2 take the grid
points on either side of half the width, so both devices keep their total
width and the common centroid. A tall device is split into the fewest
equal fingers of at most 12 um (MB4: eight of 11.4 um), so that every point of
it lies within 15 um of a tap. MB11 and MSU2 are too narrow for two source
and drain tracks between their gate tracks, so the shared row procedure draws
them in its narrow form (the rrin guide, section Layout), with the gate
contact on top and the source and drain taken down to tracks below.

Each row connects on metal2 tracks, each net to a metal3 spine, and the spines
meet in a channel of metal4 wires between the n and the p tiles. The order of
the channel keeps the nets that follow vdd (Bias1 and biasp) away from the
others, puts each pair (fp1 and fp2, fn1 and fn2) side by side with an empty
slot on either side, and runs md beside out, so that what couples into one
side of the mirror also couples into the other. The cascode rows sit nearest
the channel, so the spines of md and out cross no other row. The vss rail
runs along the bottom and the vdd rail along the top, both on metal2.

The pins and labels of the top cell are:

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Reaches
   * - vdd, vss
     - metal2 rails
     - the whole width
   * - inp, inn
     - metal4
     - the left edge
   * - out, biasn, biasp
     - metal4
     - the right edge, where rrcomp's comparator is placed
   * - fp1, fp2, fn1, fn2, md, bias1, bias2, nr, rref_top
     - metal4 (labels only)
     - the spines of the net

Every net that a testbench of rrgm probes is a port or one of these labels,
which ``tests/test_layout.py`` checks against the testbenches through
``python3 -m illrail.probes``. Under a layout fault signoff probes only nets
labelled in the top cell, so a testbench that probed another net would void
its runs. The bottom end of the resistor string is vss.

The script refuses, with a one-line error and no GDS, a design that it cannot
draw: a device with more than one unit or in series, a finger off the 10 nm
grid or under 0.42 um, an instance that no row draws (for example a fifth
MR2 copy), a resistor string that does not run from rref_top to vss, and a
missing ``build/gds/rrin.gds``. The start-up rows are drawn only where the
design has the start-up branch, so the planted fault startup_removed builds.

The sign-off run measures rrgm at 15922 um2 (``rrgm.area_um2``, from LVS),
of which rrin takes 3285 um2. The project's stretch row ``area_rrgm`` prints it
beside the area row of the whole block, whose limit of 20000 um2 it meets on
its own. The tiles leave room, because every row takes the width of the
widest row of its tile. The long-channel devices with their dummies set that
width (the rows of MSP1 and MSP2 are 83 um wide, those of MSN1 and MSN2
59 um).

Every tile centre and every rail via is placed on the 5 nm grid. A via whose
edges are snapped apart shrinks under its minimum size, and Magic then writes
it without a cut and reports a problem.

Extracted netlist
-----------------

``signoff run signoff/rrcomp_sky130.toml`` of 2026-12-25 on the committed
design extracts rrgm from its GDS, with 1569 fF of wiring capacitance in
the extracted netlist (rrin's wiring included), and runs every row of rrgm on
that netlist at every corner. Every binding row of rrgm is met there, and so
are the stretch rows on the gm and slew variations and on the supply
rejection at 100 kHz. The tables below set each figure against the same
testbench on the schematic::

    signoff sim signoff/rrcomp_sky130.toml gm slew reference psrr startup --schematic -j 3 --out /tmp/sch1
    python3 -m illrail.compare --schematic /tmp/sch1/spec/values.csv \
        --extracted build/signoff/rrcomp_sky130/spec/values.csv \
        --rows gm_variation,gm_prediction,slew_prediction,psrr_10k,psrr_100k,slew_variation,reference_current,startup,startup_bias \
        --output doc/rrgm_extracted.rst

.. include:: rrgm_extracted.rst

The gm and slew figures and the reference current hardly move. The
prediction error of gm falls by about 0.6 points, so the extracted gm lies
closer to the prediction than the gm of the schematic.

The supply rejection is the figure that extraction moves. It loses 8 to
10 dB at 10 kHz and 19 to 25 dB at 100 kHz, and its least value, 61.05 dB at
ss_cold and Vcm 0.5 V, keeps 1.05 dB over the 60 dB of the stretch row
(psrr_10k keeps 40 dB over its limit). Runs of the psrr testbench at tt and
ss_cold on the extracted netlist of commit d018643, whose layout differs from
the committed one only in the wiring of MB11 and MSU2 (61.06 dB as drawn
there), edited in a copy and given to signoff
through ``extracted =`` (``signoff sim ... psrr --samples 0 --corner
tt,ss_cold``), locate the loss:

.. list-table::
   :header-rows: 1

   * - Extracted netlist
     - Least psrr_100k at tt and ss_cold (dB)
   * - as drawn
     - 61.06
   * - every wiring capacitance halved
     - 66.10
   * - each capacitance of one half set equal to its mirror image (fp1 and fp2, fn1 and fn2, md and out, inp and inn exchanged)
     - 63.19
   * - without the capacitors from fp1 and fp2 to nets that do not follow vdd
     - 63.43
   * - without the 18 capacitors between fp1, fp2, fn1, fn2, md, out and vdd, biasp, Bias1
     - 60.60
   * - without the capacitors of biasp
     - 70.93
   * - without those of biasn, of Bias1 and nb10, or of Bias2 and nb1
     - 61.30, 61.68, 61.50
   * - without those of nr, rref_top and su
     - 63.48
   * - without those of every bias and reference net
     - 74.35

The loss is not an imbalance between the two halves, since making every
capacitance symmetric gains only 2 dB. It comes mostly from biasp. The gate
capacitance of the p sources ties biasp to vdd, but its wiring adds 13.8 fF
to vss, 11.5 fF to nr, 8.2 fF to rref_top, 5.7 fF to biasn and 4.3 fF to
Bias2 (mostly the long drain tracks of MR3, MR4 and the MR2 copies, which run
beside those of nr and rref_top). The ripple of biasp then departs from that
of vdd, every folding source and tail source changes its current by the
same amount, and at 100 kHz the mirror at md cancels that common-mode current
only in part. The p tails and the folding sources follow the same net, so the
cure is a larger decoupling capacitor from biasp to vdd or shorter parallel
runs beside biasp, and it is left for a later change because the stretch row
is met. Before the channel was ordered as described under Layout, the out
wire ran beside nr and rref_top over the whole width of the cell (6.9 and
8.1 fF) and the least psrr_100k was 59.70 dB. Ordering the channel, shortening
the port wires and moving the cascode rows next to the channel brought it to
61.06 dB (61.05 dB on the committed layout).

The wiring capacitance of md is 42 fF and that of out 27 fF (the sum of
the extracted capacitors on each net). Both sit in the
recovery path of rrcomp, whose rows are judged on the schematic until rrcomp
is laid out whole. With this wiring inside the rrcomp schematic, the recovery
rows fail at ss_cold at all three levels and at tt at Vcm 2.8 V.

Corner crossings
----------------

``python3 benches/crossings.py --folder build/crossings_final``, run on
2026-12-25 on the design before decoupling, ran rrgm's gm, slew,
psrr and startup benches on the schematic at the crossings of
``signoff/crossings.toml`` outside CI. The rrgm benches took 170 s of the run.
The same script, run again on 2026-12-25 on the design of commit 8ad4a1b
(``--folder build/crossings_decap``), gives a gm variation of at most 7.56%
(sf_cold), a slew variation of at most 2.18% (ff_cold_res_cap_high), a PSRR
of at least 78.3 dB at 10 kHz and 56.5 dB at 100 kHz (both at
ss_cold_low_supply and Vcm 1.65 V), and a start-up error of at most 0.133%
(ff_hot_res_cap_high, 1 us ramp). The table below is that of the earlier
design.
The specification gives no supply range, so the low-supply crossings use
3.0 V, 10% below 3.3 V. The PSRR columns give the least of the three Vcm, with
the Vcm where it falls, and the start-up column the greater error of the two
ramps. The same run repeated rrin's own testbench at its six crossings, and
its figures are those of the rrin input stage guide, section Corner
crossings, because rrin has not changed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gm variation (%)
     - Slew variation (%)
     - PSRR at 10 kHz (dB)
     - PSRR at 100 kHz (dB)
     - Start-up error (%)
   * - ss_cold (3.0 V)
     - 7.13
     - 1.98
     - 78.2 (1.65 V)
     - 57.0 (1.65 V)
     - 0.0010
   * - ff_hot (3.0 V)
     - 3.01
     - 1.17
     - 85.9 (1.65 V)
     - 64.7 (1.65 V)
     - 0.0021
   * - sf_cold
     - 7.58
     - 2.07
     - 94.8 (2.8 V)
     - 79.3 (1.65 V)
     - 0.0010
   * - sf_hot
     - 3.60
     - 1.45
     - 92.1 (2.8 V)
     - 78.2 (1.65 V)
     - 0.0018
   * - fs_cold
     - 6.96
     - 1.86
     - 102.4 (0.5 V)
     - 81.3 (0.5 V)
     - 0.0009
   * - fs_hot
     - 3.25
     - 1.26
     - 98.7 (2.8 V)
     - 80.4 (0.5 V)
     - 0.0014
   * - ff_cold, res high
     - 7.35
     - 2.13
     - 100.3 (2.8 V)
     - 79.7 (0.5 V)
     - 0.0007
   * - ff_hot, res high
     - 3.71
     - 1.54
     - 97.2 (2.8 V)
     - 78.7 (0.5 V)
     - 0.0020
   * - ss_cold, res low
     - 7.35
     - 1.79
     - 98.8 (2.8 V)
     - 80.8 (1.65 V)
     - 0.0023
   * - ss_hot, res low
     - 3.32
     - 1.21
     - 96.3 (2.8 V)
     - 79.0 (1.65 V)
     - 0.0004

Every binding row is met at every crossing, and rrgm keeps working at all of
them. The stretch row ``psrr_100k`` (60 dB) is missed at ss_cold at 3.0 V,
with 57.0 dB at Vcm 1.65 V, while the binding 10 kHz figure there keeps
28.2 dB above its row. The 3.0 V supply costs PSRR at Vcm 1.65 V, because the
tail sources of the p pairs leave saturation there. At ss_cold an operating
point of the psrr deck reads 0.16 V across MTP1 against a Vdsat of 0.22 V,
and 48 times the output conductance that MTP1 has at 3.3 V. The tail sources
stay saturated only while Vcm lies about 1.2 V under the supply, so at 3.0 V
the middle Vcm sits at the edge where the p pairs drop out.

The larger mirror costs 4.8 to 5.4 dB at 100 kHz at every crossing, and
5.1 dB at 10 kHz at ss_cold at 3.0 V, against the first sizing (83.3 and
62.2 dB there). Two further runs of the psrr deck at ss_cold at 3.0 V and Vcm
1.65 V, made on 2026-12-25 beside the script and not kept in the project,
place the loss in the mirror. With only MSN1 and MSN2 set back to 1.45/10 um
they give 83.3 and 62.2 dB again, and with only MB1 and MB4 set back they give
the 78.2 and 57.0 dB of the table. The likely cause is the gate capacitance at
md, almost twice that of the first sizing, which lowers the pole of the
mirror, so the supply current of the two branches cancels less well at the
output above 10 kHz.

Planted faults
--------------

The faults are [[fault]] entries of the sign-off configuration, with
patches in ``tests/faults``. The builds of the faults below rerun ``make
design layout``, so the sizing with the committed trims, the netlists, the
prediction and the layouts of rrin and rrgm are all remade with the fault in
place, and signoff judges the faulted row on rrgm's extracted netlist. In the
sign-off run of 2026-12-25 on the committed design, diversion_narrowed reads a
gm variation of 22.5 to 27.4% (worst at ss_cold), ratio_inverted 32.4 to
36.7% (worst at ff_cold), and startup_removed a start-up error of 99.4 to
99.9% on both ramps, so all three are caught on the extraction at every
corner. The narrowed diversion pair has units of 0.44 um, too narrow for the
rrin row's source and drain tracks, and before the narrow form of the row was
added (the rrin guide, section Layout) the faulted layout shorted the pair's
drains and sources to its gates and the fault escaped at 7.8%. The
fault ``signal_pair_unbalanced`` of rrcomp rebuilds only the design, because
the rrin layout script refuses a pair drawn from two devices. The two gm faults were first
run with ``signoff sim ... gm --schematic`` in a patched copy, and are caught
by gm_variation at every corner in the sign-off run. The third,
startup_removed, is described under Start-up and is caught by the startup
row. The figures of this section come from the design before decoupling.

.. list-table::
   :header-rows: 1

   * - Fault
     - Expected shift
     - gm variation with the fault
   * - diversion_narrowed: MN3 and MN4 at 0.88 um instead of 7.12 um
     - 26 to 28% (hand calculation beside the patch)
     - 24.4 to 28.6%, worst at ss_cold
   * - ratio_inverted: the tool inverts the measured ratio before sizing
     - about 30% (design review, finding 6)
     - 30.9 to 36.4%, worst at ff_cold

Under ratio_inverted the tool's own prediction still follows the simulation
to within 2.6%, because the prediction uses the faulted sizes. The narrowed
diversion pair is outside the tool's model, and its prediction error reads
41 to 43%.

Two faults of a random draw on rrin's netlist escaped rrin's rows. Both were
run through rrgm's gm bench on the schematic at all seven corners, with the
netlist of rrin edited in a copy, and both escape rrgm's binding rows too.
The systematic-offset row of rrcomp, ``offset_nominal``, catches MN1 at half
width (18.8 to 25.9 mV against 1 mV), and the fault
``signal_pair_unbalanced`` keeps that catch in every sign-off run. MN4 at
twice the width moves no offset and stays a listed miss (the rrcomp guide,
section Offset).

.. list-table::
   :header-rows: 1

   * - Fault
     - Worst gm variation (%)
     - Worst gm prediction error (%)
     - Caught
   * - MN4 at twice the width
     - 16.04 (ss_cold)
     - 1.60 (ff_hot)
     - by the stretch row only (10%)
   * - MN1 at half width
     - 11.63 (ss_cold)
     - 11.33 (ss_cold)
     - by ``offset_nominal`` of rrcomp
