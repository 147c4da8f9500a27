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
uCox(p):uCox(n) ratio only. No simulation of rrgm feeds the sizing or the
prediction. ``designs/sky130/rrcomp.json`` and ``designs/sky130/prediction.json``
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
unit current of 0.5 uA at tt. The start-up branch has three devices. MSU1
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
0.35 times the mirror's density, and Bias2 sits 42 to 78 mV under the upper
bound at tt and the cold corners and 44 mV above the lower bound at ff_hot.

**Device tables at other widths.** Every lookup above takes the device's own
width into account. ``illrail tables`` sweeps each device at widths of 0.42,
1, 2, 4, 8 and 16 um and lengths of 1, 4, 10 and 20 um, and a lookup scales
the current per square of the 4 um table by the ratio at the nearest length.
At a Vsg of 1.2 V a p device of 1 um carries 1.6 times the current per square
of one of 4 um, and an n device 0.85 times.

Devices
-------

Sizes at tt, from ``illrail size``. The currents are those at the unit
current of 0.5 uA with the inputs at mid-supply, unless another point is
named.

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
     - 1.97
     - 10
     - 0.1125
     - 13.7
   * - MB4
     - nfet_g5v0d10v5
     - 4.48
     - 1
     - 0.1125
     - 18.1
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
     - 29.42 each
     - 0.5
     - 120.9 kohm in all at tt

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
     - 1.36 Ws(n)
   * - MB4
     - Wc(n)/18
     - Wc(n)/118
     - 0.84 Wc(n)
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
tables leave open by 168 mV.

Each corner uses its own predicted reference current and floor. The Bias1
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
     - 0.500
     - 0.225
     - 1.490 to 1.938
     - 1.860
     - 1.458 to 1.725
     - 0.687 to 1.889
     - 0.875
   * - tt_cold
     - 0.427
     - 0.180
     - 1.408 to 2.037
     - 1.993
     - 1.378 to 1.809
     - 0.538 to 1.876
     - 0.735
   * - tt_hot
     - 0.583
     - 0.275
     - 1.592 to 1.816
     - 1.696
     - 1.563 to 1.619
     - 0.871 to 1.906
     - 1.046
   * - ss_cold
     - 0.382
     - 0.160
     - 1.422 to 2.089
     - 2.047
     - 1.388 to 1.857
     - 0.476 to 1.847
     - 0.669
   * - ss_hot
     - 0.521
     - 0.247
     - 1.593 to 1.865
     - 1.745
     - 1.558 to 1.663
     - 0.810 to 1.885
     - 0.984
   * - ff_cold
     - 0.493
     - 0.210
     - 1.407 to 1.990
     - 1.943
     - 1.380 to 1.765
     - 0.598 to 1.897
     - 0.797
   * - ff_hot
     - 0.676
     - 0.319
     - 1.609 to 1.777
     - 1.653
     - 1.587 to 1.580
     - 0.929 to 1.916
     - 1.101

The window is narrowest at ff_hot (168 mV). With the first sizing (d of
0.25I from the ratio of widths alone, a mirror at gm/ID 4.5 and Bias2 40 mV
under the upper bound at tt) the review of the bias networks measured the
window there at only 16 mV (finding 23 of the design review).

Operating points at the input extremes
--------------------------------------

``python3 benches/review/rrgm_states.py`` takes the operating point of the
schematic in seven input states at every corner, with the output held at
1.65 V: the middle, vd of +400 mV and -400 mV at Vcm 3.25 V and 0.05 V (one
input 150 mV beyond the rail), and both opposite-rail states. It prints the
current in MCP1 and MCP2 and Vds less Vdsat of the summer devices. It was run
outside CI on the design described here, and its results are:

* The floor in MCP1 with inp at 3.45 V and inn at 3.05 V is 207 nA at tt,
  165 nA at tt_cold, 147 nA at ss_cold, 193 nA at ff_cold, 255 nA at tt_hot,
  228 nA at ss_hot and 296 nA at ff_hot. The tool predicts 225 nA at tt, 9%
  more.
* With ``--samples 30`` it repeats the two states near vdd over 30 fixed-seed
  mismatch samples (seeds 1 to 30) at each cold corner. The least floor is
  130 nA at tt_cold, 114 nA at ss_cold and 154 nA at ff_cold, and no sample
  loses it.
* The least Vds less Vdsat is 31 mV for MCN1 (ss_cold, near vdd), 24 mV for
  MSN2 and 61 mV for MSN1 (ff_hot, opposite rails), 182 mV for MCN2 and
  605 mV for the folding sources. In the opposite-rail states one p cascode
  carries no current, as the study of the plan found.
* The supply current of rrgm is at most 7.7 uA (ff_hot) in any of the states.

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
     - 120.9
     - 0.626
     - 0.500
     - 0.493
     - 1.41
     - 5.77
     - 5.64
   * - tt_cold
     - 118.4
     - 0.539
     - 0.427
     - 0.421
     - 1.34
     - 4.93
     - 4.81
   * - tt_hot
     - 124.9
     - 0.721
     - 0.583
     - 0.575
     - 1.43
     - 6.73
     - 6.59
   * - ss_cold
     - 130.4
     - 0.490
     - 0.382
     - 0.377
     - 1.34
     - 4.42
     - 4.29
   * - ss_hot
     - 137.5
     - 0.656
     - 0.521
     - 0.514
     - 1.45
     - 6.02
     - 5.88
   * - ff_cold
     - 104.5
     - 0.611
     - 0.493
     - 0.486
     - 1.31
     - 5.69
     - 5.57
   * - ff_hot
     - 110.2
     - 0.818
     - 0.676
     - 0.666
     - 1.45
     - 7.80
     - 7.65

The predicted supply current is 11.5 I: 3I for the rrin tails, 5.07I for the
two folding sources at their drawn width, 2I for the reference, I for biasn,
and 0.225I and 0.25I for the two bias networks. I at ff_hot is 1.35 times its
tt value and at ss_cold 0.76 times, as the plan expects.

Results
-------

The figures come from ``signoff run signoff/rrcomp_sky130.toml`` on the
schematic of rrgm, because rrgm is not laid out yet. The gm bench sweeps Vcm
from 0 to 3.3 V at vd of +5 mV and -5 mV with the output held at 1.65 V, and
the slew bench does the same at +400 mV and -400 mV. The variations cover
0.2 to 3.1 V, and the prediction errors are the greatest over Vcm of 0.5,
1.65 and 2.8 V (for the slewing current, over both signs of vd).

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
     - 9.04, 9.00, 9.70
     - 5.30
     - 0.99
     - +0.998, -0.999
     - 1.60
     - 1.50
   * - tt_cold
     - 8.76, 8.97, 9.96
     - 7.26
     - 1.27
     - +0.852, -0.853
     - 1.98
     - 1.64
   * - tt_hot
     - 9.14, 8.89, 9.33
     - 3.50
     - 0.91
     - +1.161, -1.161
     - 1.35
     - 1.84
   * - ss_cold
     - 7.95, 8.11, 9.02
     - 7.37
     - 1.37
     - +0.763, -0.764
     - 2.08
     - 1.80
   * - ss_hot
     - 8.29, 8.04, 8.46
     - 3.69
     - 0.91
     - +1.038, -1.039
     - 1.36
     - 1.78
   * - ff_cold
     - 9.93, 10.21, 11.31
     - 7.25
     - 1.19
     - +0.984, -0.986
     - 1.86
     - 1.50
   * - ff_hot
     - 10.38, 10.12, 10.58
     - 3.37
     - 1.00
     - +1.345, -1.345
     - 1.36
     - 2.05

gm_variation (limit 20%, stretch 10%), gm_prediction and slew_prediction
(15%) and the project row reference_current (15%) are met at every corner,
and so is the stretch row on the slew variation (5%). They stay on the
pending list until they are met on the extracted netlist of a drawn rrgm.
PSRR, start-up, the full-swing bench and the corner crossings of rrgm come
with the next set of benches and are not run yet. Transient runs of the
schematic at tt, ss_cold and ff_hot on supply ramps of 1 us and 1 ms, made
outside the project's benches, found the reference at its final current at
the end of the 1 ms ramp. On the 1 us ramp it stood at about twice its final
value at the end of the ramp and had settled 20 us later, with su back near
0 V in every run.

An earlier start-up branch, a p diode and an n diode in series from biasp to
nr, was replaced after the same kind of run at ss, -20 C on a 1 ms ramp left
the reference under 1 nA at the end of the ramp. The diodes stopped
conducting at about 1.8 V across them, well before the reference reached its
operating point of about 1 V across the same nodes.

Planted faults
--------------

Both faults are [[fault]] entries of the sign-off configuration, with
patches in ``tests/faults``. Each build reruns ``make design layout``, so the
sizing, the netlists, the prediction and the rrin layout are all remade with
the fault in place. Both were first run with ``signoff sim ... gm
--schematic`` in a patched copy, and are caught by gm_variation at every
corner in the sign-off run.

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
     - 30.7 to 36.2%, worst at ff_cold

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
