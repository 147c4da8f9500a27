rrgm transconductor
===================

rrgm is the constant-gm, constant-slew transconductor of "A High Bandwidth
Constant gm and Slew-Rate Rail-to-Rail CMOS Input Circuit and its Application
to Analog Cells for Low Voltage VLSI Systems" (Redman-White, Sections IV and
V). It contains the input stage rrin, a folded-cascode current summer with its
mirror on the n side, the Bias1 and Bias2 networks that set the cascode gates,
and its own constant-gm reference. The block needs only its supply. Its output
is a current, (gm/ID) I times the differential input for small signals and
2I for large ones, where I is the reference current.

Every size comes from ``illrail size`` and every predicted figure from
``illrail predict``, both from the device tables and the measured
uCox(p):uCox(n) ratio. Simulation of rrgm enters only through the three trims
of ``illrail refine`` (section Refinement), which the design file keeps and
every sizing applies. No simulation feeds the prediction. ``designs/sky130/rrcomp.json`` and ``designs/sky130/prediction.json``
hold the full record, and ``cells/sky130/rrgm.spice`` and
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

**Reference.** A beta multiplier sets I. MR1 and the four units MR2_1 to
MR2_4 (K = 4) are n devices at about 80% of the weak-inversion peak of gm/ID,
and MR3 and MR4 are p devices of the same size as the rrin tail sources, so
the diode MR3 is biasp itself. The resistor is four segments of
res_high_po_0p35 in series. Its value is chosen so that the loop gives the
unit current of 0.5 uA at tt times the unit-current trim of 1.0141, which
brings the simulated current at tt to 0.5 uA. The start-up branch has three devices. MSU1
pulls biasp down while su is high, MSU2 lifts su from biasp while Bias2 is
still low, and MSU3, gated by nr, holds su low once the reference runs. In
operation the gate of MSU2 sits between 0.13 V above and 0.38 V below its
source, so the branch carries under 1 pA (from the tables) and adds nothing
measurable to the supply current.

**Bias copies.** MFN copies I from biasp into the diode MBN, which sets
biasn for the n tails of rrin. The tails, MFN, MBN, MR3 and MR4 share the
tail geometry. Copies at half the width were tried for these branches, to
save 1.5I, but the models carry a different current per square at a
different width (the narrow-width effect), and the n tails then ran 14% above
the unit current.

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
d = 0.45I at tt. Simulation gives a floor of 0.39I to 0.44I over the corners,
which keeps the mirror range near 11:1.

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
leaves the most room to both bounds over all corners. The result is MB1 at
0.7 times the mirror's density. Refinement then trims MB1 to 0.763 times and
MB4 to twice the width that the tool chose, for the most room in simulation
(section Refinement). With the trims, the tool's own window places Bias2
42 to 81 mV under the upper bound at tt and the cold corners and 35 mV above
the lower bound at ff_hot.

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
     - 1.45 (14.5 um2)
     - 10
     - 1.225
     - 4.3
   * - MR1, MR2_1 to MR2_4
     - nfet_g5v0d10v5
     - 3.9 each
     - 4
     - 0.5 (MR1), 0.125 (each MR2 unit)
     - 14.6 (MR1)
   * - MR3, MR4, MFN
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
     - 0.83
     - 10
     - 0.1125
     - 9.9
   * - MB4
     - nfet_g5v0d10v5
     - 35.88
     - 1
     - 0.1125
     - 17.4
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
   * - RR1 to RR4
     - res_high_po_0p35
     - 0.35
     - 29.06 each
     - 0.5
     - 119.5 kohm in all at tt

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
     - 0.57 Ws(n)
   * - MB4
     - Wc(n)/18
     - Wc(n)/118
     - 6.73 Wc(n)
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
to within 35 mV, where the devices are in strong inversion, and
underestimates the upper bound by 0.20 to 0.23 V, because at d the devices
are in weak inversion. At ff_hot the square law closes the window that the
tables leave open by 164 mV.

Each corner uses its own predicted reference current and floor, and the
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
     - 0.507
     - 0.229
     - 1.496 to 1.941
     - 1.860
     - 1.463 to 1.727
     - 0.686 to 1.886
     - 0.873
   * - tt_cold
     - 0.433
     - 0.183
     - 1.413 to 2.039
     - 1.992
     - 1.382 to 1.811
     - 0.537 to 1.873
     - 0.733
   * - tt_hot
     - 0.591
     - 0.280
     - 1.598 to 1.820
     - 1.696
     - 1.570 to 1.621
     - 0.870 to 1.902
     - 1.043
   * - ss_cold
     - 0.388
     - 0.162
     - 1.426 to 2.092
     - 2.050
     - 1.392 to 1.859
     - 0.475 to 1.844
     - 0.667
   * - ss_hot
     - 0.529
     - 0.251
     - 1.599 to 1.868
     - 1.749
     - 1.564 to 1.665
     - 0.809 to 1.881
     - 0.982
   * - ff_cold
     - 0.500
     - 0.214
     - 1.411 to 1.993
     - 1.938
     - 1.384 to 1.766
     - 0.597 to 1.895
     - 0.795
   * - ff_hot
     - 0.686
     - 0.325
     - 1.616 to 1.781
     - 1.651
     - 1.594 to 1.583
     - 0.928 to 1.912
     - 1.098

The window is narrowest at ff_hot (164 mV). With the first sizing (d of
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
was run outside CI on the committed design, and its results are:

* The floor in MCP1 with inp at 3.45 V and inn at 3.05 V is 210 nA at tt,
  168 nA at tt_cold, 150 nA at ss_cold, 196 nA at ff_cold, 259 nA at tt_hot,
  232 nA at ss_hot and 301 nA at ff_hot. The tool predicts 229 nA at tt, 9%
  more.
* With ``--samples 30`` it repeats the two states near vdd over 30 fixed-seed
  mismatch samples (seeds 1 to 30) at each cold corner. The least floor is
  132 nA at tt_cold, 117 nA at ss_cold and 157 nA at ff_cold, and no sample
  loses it.
* The least Vds less Vdsat is 27 mV for MCN1 (ss_cold, near vdd), 27 mV for
  MSN2 and 64 mV for MSN1 (ff_hot, opposite rails), 181 mV for MCN2 and
  604 mV for the folding sources. In the opposite-rail states one p cascode
  carries no current, as the study of the plan found.
* The supply current of rrgm is at most 7.8 uA (ff_hot) in any of the states.

**Full swing.** The plan's study of the summer with ideal bias sources found
fn2 near 2.0 V with MCN2 off, the mirror and MCP1 at about I + d (0.557 uA),
fp2 near 1.6 V with MCP2 off in the mirror-image state, and a supply rise of
about 0.03 uA. With the real reference and bias networks the same states read
as follows at tt (I = 0.507 uA and d = 0.229 uA from the sizing record):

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
     - 0.807, 0.808
     - 1.239
     - 5.721
     - 1.224, 1.224
     - 0.978, 0.978
   * - inp at 3.25 V, inn at 0.05 V
     - 2.232, 2.267
     - 0.825, 1.927
     - 1.100
     - 5.736
     - 0.603, 0.609
     - 0.603, 1.237
   * - inp at 0.05 V, inn at 3.25 V
     - 2.265, 1.591
     - 0.798, 0.768
     - 1.437
     - 5.758
     - 2.472, 2.469
     - 1.237, 0

No node differs from the study by more than 0.1 V, and the mirror never falls
under d. Over the corners fn2 reaches 1.87 to 1.99 V and fp2 falls to 1.50 to
1.67 V, the supply rises by at most 0.045 uA, and the least mirror current at
opposite rails is 0.456 uA at ss_cold (2.8 d). The mirror carries 0.603 uA
at tt rather than I + d (0.736 uA). With MCN2 off, MSN2 takes all of the
current that the input stage puts into fn2, and the input stage then draws the
same from fp1, so the mirror holds about half of the folding source's 2I + d,
that is I + d/2 (0.61 uA from the 1.237 uA in MSP1). The study's 0.557 uA fits
the same rule with the earlier floor of 0.25I, so the plan's "about I + d"
reads as I + d/2. In the mirror-image state the mirror carries about
4I + 2d (2.47 uA at tt, 3.37 uA at ff_hot), more than the 4I + d that the
Bias2 window is solved for, and this is where MSN2 has its least margin of
27 mV.

Reference current
-----------------

In weak inversion the beta multiplier gives I = n UT ln(K)/R. The devices
here run in moderate inversion, so the tool solves the loop itself,
Vgs(MR1, I) = Vgs(MR2 unit, I/K, body at I R) + I R, with Vgs from the tables
and R from the resistor tables at the corner's res setting, and prints the
weak-inversion value beside it. ``illrail tables`` measures R for each
corner with one ngspice run of two segments of the kit's resistor at 1 uA.
The reference bench reads the current from the voltage on rref_top and the
value of one segment that it measures in the same run, and also prints the
current that rrgm draws from vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - R (kohm)
     - n UT ln(K)/R (uA)
     - Predicted I (uA)
     - Simulated I (uA)
     - Error (%)
     - Predicted supply (uA)
     - Simulated supply (uA)
   * - tt
     - 119.5
     - 0.633
     - 0.507
     - 0.500
     - 1.41
     - 5.85
     - 5.72
   * - tt_cold
     - 117.0
     - 0.546
     - 0.433
     - 0.427
     - 1.36
     - 5.00
     - 4.87
   * - tt_hot
     - 123.4
     - 0.729
     - 0.591
     - 0.583
     - 1.46
     - 6.83
     - 6.68
   * - ss_cold
     - 128.9
     - 0.496
     - 0.388
     - 0.382
     - 1.37
     - 4.48
     - 4.35
   * - ss_hot
     - 135.9
     - 0.664
     - 0.529
     - 0.521
     - 1.46
     - 6.10
     - 5.96
   * - ff_cold
     - 103.3
     - 0.618
     - 0.500
     - 0.493
     - 1.32
     - 5.77
     - 5.65
   * - ff_hot
     - 108.9
     - 0.828
     - 0.686
     - 0.676
     - 1.48
     - 7.92
     - 7.77

The predicted supply current is 11.5 I: 3I for the rrin tails, 5.07I for the
two folding sources at their drawn width, 2I for the reference, I for biasn,
and 0.225I and 0.25I for the two bias networks. I at ff_hot is 1.35 times its
tt value and at ss_cold 0.76 times, as the plan expects. The tool predicts
0.507 uA at tt because the unit-current trim sizes the resistor for 1.4% more
current than the target, to make up for the tool's own error of 1.4%. The
figures come from the sign-off run described under Results.

Results
-------

The figures of this section come from ``signoff run
signoff/rrcomp_sky130.toml`` on the schematic of rrgm with the committed
trims, because rrgm is not laid out yet. The gm bench sweeps Vcm from 0 to
3.3 V at vd of +5 mV and -5 mV with the output held at 1.65 V, and the slew
bench does the same at +400 mV and -400 mV. The variations cover 0.2 to
3.1 V, and the prediction errors are the greatest over Vcm of 0.5, 1.65 and
2.8 V (for the slewing current, over both signs of vd).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm at 0.5, 1.65, 2.8 V (uS)
     - gm variation (%)
     - gm prediction error (%)
     - Slewing current at 1.65 V (uA)
     - Slew variation (%)
     - Slew prediction error (%)
   * - tt
     - 9.14, 9.10, 9.81
     - 5.28
     - 0.95
     - +1.011, -1.013
     - 1.59
     - 1.51
   * - tt_cold
     - 8.86, 9.08, 10.07
     - 7.26
     - 1.21
     - +0.863, -0.864
     - 1.97
     - 1.66
   * - tt_hot
     - 9.25, 9.00, 9.44
     - 3.48
     - 0.90
     - +1.177, -1.178
     - 1.33
     - 1.85
   * - ss_cold
     - 8.04, 8.21, 9.12
     - 7.36
     - 1.32
     - +0.773, -0.774
     - 2.07
     - 1.82
   * - ss_hot
     - 8.39, 8.14, 8.56
     - 3.67
     - 0.89
     - +1.053, -1.053
     - 1.35
     - 1.77
   * - ff_cold
     - 10.05, 10.33, 11.44
     - 7.25
     - 1.17
     - +0.998, -0.999
     - 1.85
     - 1.50
   * - ff_hot
     - 10.50, 10.24, 10.70
     - 3.38
     - 1.01
     - +1.365, -1.364
     - 1.33
     - 2.07

gm_variation (limit 20%, stretch 10%), gm_prediction and slew_prediction
(15%) and the project row reference_current (15%) are met at every corner,
and so is the stretch row on the slew variation (5%). They stay on the
pending list until they are met on the extracted netlist of a drawn rrgm.

Supply rejection
----------------

The psrr bench holds the output at 1.65 V and both inputs at the row's Vcm,
and takes the output current per volt of vd and per volt on vdd from two AC
sweeps. The locked row psrr_10k (at least 50 dB) and the stretch row
psrr_100k (60 dB) run at Vcm of 0.5, 1.65 and 2.8 V at every corner. The
start-up columns belong to the next section.

.. list-table::
   :header-rows: 1

   * - Corner
     - PSRR at 10 kHz, Vcm 0.5, 1.65, 2.8 V (dB)
     - PSRR at 100 kHz (dB)
     - Start-up error, settling after the 1 us ramp (%, us)
     - Start-up error after the 1 ms ramp (%)
   * - tt
     - 104.4, 103.6, 98.9
     - 85.9, 86.0, 93.1
     - 0.0009, 3.86
     - 0.0002
   * - tt_cold
     - 104.0, 103.6, 99.9
     - 86.0, 86.5, 94.6
     - 0.0018, 4.01
     - 0.0008
   * - tt_hot
     - 104.6, 103.5, 97.5
     - 85.4, 85.3, 89.4
     - 0.0007, 3.68
     - 0.0000
   * - ss_cold
     - 103.5, 103.1, 99.7
     - 85.2, 85.1, 94.0
     - 0.0001, 4.21
     - 0.0006
   * - ss_hot
     - 104.1, 103.1, 97.5
     - 84.5, 84.1, 89.8
     - 0.0007, 4.01
     - 0.0002
   * - ff_cold
     - 104.4, 104.0, 99.9
     - 87.1, 88.0, 95.2
     - 0.0003, 3.75
     - 0.0009
   * - ff_hot
     - 105.1, 103.8, 97.3
     - 86.4, 86.5, 88.8
     - 0.0012, 3.29
     - 0.0000

The nominal circuit is symmetric, so these figures say little about a real
part. The project row psrr_10k_mismatch repeats the 10 kHz row over 30
fixed-seed mismatch samples at tt at each of the three Vcm. Its least value is
73.8 dB (Vcm 1.65 V), 24 dB above the limit.

**Second simulation.** ``python3 benches/review/psrr_transient.py`` builds
one deck at tt, Vcm 1.65 V, on mismatch sample 1, that runs the AC sweeps of
the bench and then two transients of 1 ms: a sine of 2 mV at 10 kHz on vd,
and a sine of 20 mV at 10 kHz on vdd. It reads the output current's amplitude
at 10 kHz over the last four whole periods with a lock-in, and checks that
the four periods before them give the same figure. On the committed design
the AC figure is 76.07 dB and the transient gives 76.06 dB, 0.01 dB apart
(a factor of 2 would be 6 dB), and the inverted ratio lands 152 dB away. On
the nominal circuit (``--seed 0``) the two give 103.58 and 103.57 dB.

**Supply paths.** On the nominal circuit at tt and Vcm 1.65 V, every bias
node follows its own rail to within about 1% at 10 kHz (biasp moves 3.8 mV
per volt against vdd, bias1 8.4 mV, bias2 4.9 mV against vss), and the output
current is 0.06 nA per volt on vdd. The largest disturbance is at the p
input pair: its inputs are referred to ground, so about 0.78 V per volt of
the ripple appears across its tail sources. With mismatch (sample 1,
1.44 nA per volt) about half of the output current comes through the
3.8 mV per volt left on biasp: holding biasp to follow vdd exactly halves it,
holding nr cuts it to 0.83 nA, and holding bias1 or bias2 changes nothing.
A linear fit of the sample's threshold shifts against the sensitivity of each
device (1 mV on each gate in turn) gives 1.41 nA per volt, against
1.44 nA simulated, so threshold mismatch explains the sample. The p input
pair MP1 and MP2 dominates (0.36 nA per volt per mV), then the n input pair
MN1 and MN2 (0.17), the folding sources MSP1 and MSP2 (0.09) and the mirror
sources MSN1 and MSN2 (0.07), while the cascodes and the bias devices give
under 0.002. Weighted by the kit's Pelgrom coefficients this gives a typical
0.68 nA per volt, about 83 dB, consistent with 74 dB as the least of 30
samples. These runs were made once outside the project's benches, with
throwaway copies of the deck.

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
figures. On the 1 us ramp the reference overshoots to about twice its final
current at the end of the ramp and settles within 5% in 3.3 to 4.2 us. On the
1 ms ramp it follows the supply and is already within 5% at the end of the
ramp. The project row startup_mismatch repeats both ramps over 30 fixed-seed
mismatch samples at tt, and the greatest error is 0.002%.

The 1 ms ramp runs with a time step of a thousandth of the ramp and at most
1/500 of the run, so it takes about 2 s of ngspice time, about the same as the
1 us ramp.

The fault startup_removed leaves MSU1, MSU2 and MSU3 out of the netlist. The
operating point still finds the running reference, but on both ramps and at
every corner the transient stays in the zero-current state, with an error of
99.97 to 100%, so the start-up row catches it. No corner starts without the
branch.

An earlier start-up branch, a p diode and an n diode in series from biasp to
nr, was replaced after a transient run at ss, -20 C on a 1 ms ramp left the
reference under 1 nA at the end of the ramp. The diodes stopped conducting at
about 1.8 V across them, well before the reference reached its operating
point of about 1 V across the same nodes.

Refinement
----------

``illrail refine --kit sky130 --jobs 7`` was run on the design that the tool
sizes without trims, and its trims are the ones committed. It first trimmed
the unit current by +1.41%, after which the current through MR2 at tt was
0.5000 uA against 0.4930 uA. With the resistor changed, the tool's Bias2
search chose another MB1 and MB4, so the widths were trimmed on that design.
Of 39 pairs of width factors, MB1 at 0.763 and MB4 at 2 left the most room,
26.9 mV against 21.9 mV for the untrimmed widths. The MB4 factor lies at the
end of the trim range, so a wider MB4 might leave a little more room. MB4 is
then 35.9 um wide, beyond the widest device of the width sweep (16 um), so
the tool's own Bias2 estimate uses the correction of a 16 um device for it.
The room is the least Vds less Vdsat of the mirror sources and cascodes over
seven input states, and refinement printed these figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Room before (mV)
     - Room after (mV)
     - I through MR2 before (uA)
     - I after (uA)
     - gm variation before (%)
     - gm variation after (%)
   * - tt
     - 55.1
     - 50.6
     - 0.4930
     - 0.5000
     - 5.30
     - 5.28
   * - tt_cold
     - 31.7
     - 28.4
     - 0.4210
     - 0.4268
     - 7.26
     - 7.26
   * - tt_hot
     - 73.6
     - 77.5
     - 0.5746
     - 0.5828
     - 3.50
     - 3.48
   * - ss_cold
     - 31.0
     - 26.9
     - 0.3773
     - 0.3824
     - 7.37
     - 7.36
   * - ss_hot
     - 85.0
     - 77.5
     - 0.5138
     - 0.5211
     - 3.69
     - 3.68
   * - ff_cold
     - 34.2
     - 31.0
     - 0.4864
     - 0.4932
     - 7.25
     - 7.25
   * - ff_hot
     - 23.6
     - 26.9
     - 0.6662
     - 0.6760
     - 3.37
     - 3.38

Before the trims the least room, 23.6 mV, was that of MSN2 at ff_hot with inp
at vss and inn at vdd, where the mirror carries 4I + 2d, more than the 4I + d
that the window is solved for. After them the least room is 26.9 mV at both
ss_cold and ff_hot, so Bias2 sits in the middle of what the corners allow.
The gm rows barely move, because no corner had a device out of saturation
before. An earlier version of the refinement, whose room left out the
opposite-rail states, chose MB1 at 1.4 and MB4 at 0.7 and left MSN2 with 7 mV
at ff_hot with the inputs at opposite rails, so those states were added. The
coarse grid alone then kept the untrimmed widths, because its best pair
gained only 0.8 mV, so the fine grid around the best coarse pair was added.

Corner crossings
----------------

``PYTHONPATH=. python3 benches/crossings.py`` ran rrgm's gm, slew, psrr and
startup benches on the schematic at the crossings of ``signoff/crossings.toml``
outside CI, in 3 to 4 minutes. The specification gives no supply range, so the
low-supply crossings use 3.0 V, 10% below 3.3 V. The PSRR columns give the
least of the three Vcm, with the Vcm where it falls, and the start-up column
the greater error of the two ramps.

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
     - 83.3 (1.65 V)
     - 62.2 (1.65 V)
     - 0.0006
   * - ff_hot (3.0 V)
     - 3.01
     - 1.18
     - 86.5 (2.8 V)
     - 70.1 (1.65 V)
     - 0.0007
   * - sf_cold
     - 7.59
     - 2.07
     - 94.8 (2.8 V)
     - 84.1 (1.65 V)
     - 0.0015
   * - sf_hot
     - 3.60
     - 1.49
     - 92.2 (2.8 V)
     - 83.2 (1.65 V)
     - 0.0005
   * - fs_cold
     - 6.97
     - 1.87
     - 103.7 (2.8 V)
     - 86.3 (0.5 V)
     - 0.0025
   * - fs_hot
     - 3.26
     - 1.26
     - 100.5 (2.8 V)
     - 85.6 (0.5 V)
     - 0.0006
   * - ff_cold, res high
     - 7.35
     - 2.12
     - 100.5 (2.8 V)
     - 84.6 (0.5 V)
     - 0.0009
   * - ff_hot, res high
     - 3.71
     - 1.55
     - 97.9 (2.8 V)
     - 83.8 (0.5 V)
     - 0.0012
   * - ss_cold, res low
     - 7.35
     - 1.80
     - 99.1 (2.8 V)
     - 85.7 (1.65 V)
     - 0.0012
   * - ss_hot, res low
     - 3.33
     - 1.21
     - 96.7 (2.8 V)
     - 84.1 (1.65 V)
     - 0.0009

No crossing misses a row, and rrgm keeps working at all of them. The 3.0 V
supply costs PSRR at Vcm 1.65 V, because the tail sources of the p pairs leave
saturation there (at ss_cold, 0.16 V across MTP1 against a Vdsat of 0.21 V,
and 48 times the output conductance). The tail sources stay saturated only
while Vcm lies about 1.2 V under the supply, so at 3.0 V the middle Vcm sits
at the edge where the p pairs drop out. The 100 kHz figure there is 62.2 dB,
2.2 dB above the stretch row, and the binding 10 kHz figure keeps 33 dB.

Planted faults
--------------

The faults are [[fault]] entries of the sign-off configuration, with
patches in ``tests/faults``. Each build reruns ``make design layout``, so the
sizing with the committed trims, the netlists, the prediction and the rrin
layout are all remade with the fault in place. The two gm faults were first
run with ``signoff sim ... gm --schematic`` in a patched copy, and are caught
by gm_variation at every corner in the sign-off run. The third,
startup_removed, is described under Start-up and is caught by the startup
row.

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
They stay listed as misses in the pending list until the offset row of
rrcomp exists.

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
     - by the stretch row only (10%)
