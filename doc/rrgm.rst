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
operation the gate of MSU2 sits 0.06 V above to 0.43 V below its source, so
the branch carries under 1 pA (from the tables) and adds nothing measurable
to the supply current.

**Bias copies.** MFN copies I from biasp into the diode MBN, which sets
biasn for the n tails of rrin. The tails and MR3 share one geometry, so every
tail carries I. The folding sources MSP1 and MSP2 also sit on biasp, at 2.25
times the tail width, and carry 2I + d with d = I/4.

**Summer.** MCP1 and MCP2 are the p folding cascodes at gate Bias1. MCN1 and
MCN2 are the n mirror cascodes at gate Bias2, and MSN1 and MSN2 are the mirror
sources, with their gates on md, the drain of MCN1. The mirror current spans d
to 4I + d over the input range, a range of 17:1. The output current is
(I_MN1 + I_MN5 - I_MN2 - I_MN6) + (I_MP2 + I_MP6 - I_MP1 - I_MP5).

**Bias2 network.** Figure 7 of the paper was lost. The tool therefore keeps the
roles that its text gives and builds Bias2 from a stack of two diodes fed
with d/2 by MF2. MB1 is a mirror source at half width (Ws(n)/2, Ls(n), as in
Table I), so at d/2 it runs at the mirror's density at its smallest current
d, and its gate voltage follows md in that state. MB4 on top of it is an n
device at the cascode length, sized from the tables so that the stack sits
40 mV below the upper bound of the window at tt. Because the stack
reproduces the upper bound device by device, Bias2 follows the bound over
temperature and process.

**Bias1 network.** MB12 is a p diode at vdd, fed with I/4 by MF1, which sets
Bias1 0.25 V below its upper bound at tt. Its W/L is under the minimum width
at any channel, so it is drawn at 0.42 um as two units of 10.8 um in series.

Devices
-------

Sizes at tt, from ``illrail size``. The currents are those at the unit
current of 0.5 uA with the inputs at mid-supply.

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
     - 13.28
     - 20
     - 1.125
     - 6.0
   * - MCP1, MCP2
     - pfet_g5v0d10v5
     - 6.29
     - 1
     - 0.875
     - 16.0 at 1.125 uA
   * - MCN1, MCN2
     - nfet_g5v0d10v5
     - 5.09
     - 1
     - 0.875
     - 16.0 at 2.125 uA
   * - MSN1, MSN2
     - nfet_g5v0d10v5
     - 1.33 (13.3 um2)
     - 10
     - 1.125
     - 4.5
   * - MR1, MR2_1 to MR2_4
     - nfet_g5v0d10v5
     - 3.9 each
     - 4
     - 0.5 (MR1), 0.125 (each MR2 unit)
     - 14.7 (MR1)
   * - MR3, MR4, MFN
     - pfet_g5v0d10v5
     - 5.9
     - 20
     - 0.5
     - 6.0
   * - MBN
     - nfet_g5v0d10v5
     - 2.11
     - 20
     - 0.5
     - 6.0
   * - MF2
     - pfet_g5v0d10v5
     - 0.74
     - 20
     - 0.0625
     - 6.0
   * - MB1
     - nfet_g5v0d10v5
     - 0.66
     - 10
     - 0.0625
     - 12.0
   * - MB4
     - nfet_g5v0d10v5
     - 18.87
     - 1
     - 0.0625
     - 17.4
   * - MF1
     - nfet_g5v0d10v5
     - 0.53
     - 20
     - 0.125
     - 6.0
   * - MB12
     - pfet_g5v0d10v5
     - 0.42
     - 2 x 10.8 in series
     - 0.125
     - 2.9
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
     - 29.4 each
     - 0.5
     - 120.9 kohm in all at tt

The tool prints the three entries of Table I that the networks use beside
the values that it recomputes. The recomputed ratio takes the paper's
condition with the square law at this design's saturation voltages (MB4: an
ON voltage of the source's and two cascode saturation voltages, MB12: the
folding source's and the cascode's plus the Bias1 margin). The drawn ratio is
the W/L that the tables give for the levels above, relative to the cascode's.
MB4 comes out far wider than Table I because the cascodes here run in weak
inversion at gm/ID 16, where the paper's strong-inversion argument does not
hold.

.. list-table::
   :header-rows: 1

   * - Device
     - Table I
     - Recomputed
     - Drawn
   * - MB1
     - Ws(n)/2
     - Ws(n)/2
     - Ws(n)/2.02
   * - MB4
     - Wc(n)/18
     - Wc(n)/111
     - 3.7 Wc(n)/Lc(n) in W/L
   * - MB12
     - Wc(p)/12
     - Wc(p)/95
     - Wc(p)/323 in W/L

The bias branches draw I/8 (Bias2) and I/4 (Bias1), well under the 4I that
Table I's current densities would cost.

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
(Vgs and Vdsat at each current density, with the cascode's body at its own
source), over the states that reach the two ends of the mirror range. The
table window sets the design, and a window of zero or less at any corner
stops the sizing with an error that names the corner. The square law agrees
with the tables on the lower bound, where the devices are in strong
inversion, and underestimates the upper bound by 0.13 to 0.19 V, because at d
the devices are in weak inversion. At the hot corners the square law even
closes the window that the tables leave open.

Each corner uses its own predicted reference current. The Bias1 columns give
the window of the p cascode gate: MSP1 saturated at 2I + d above, and MN1
saturated at I with inp at 3.3 V below.

.. list-table::
   :header-rows: 1

   * - Corner
     - I (uA)
     - Bias2 window, tables (V)
     - Width (mV)
     - Bias2 (V)
     - Square law (V)
     - Bias1 window (V)
     - Bias1 (V)
   * - tt
     - 0.500
     - 1.470 to 1.841
     - 371
     - 1.801
     - 1.470 to 1.683
     - 0.712 to 1.900
     - 1.650
   * - tt_cold
     - 0.427
     - 1.392 to 1.967
     - 575
     - 1.932
     - 1.390 to 1.781
     - 0.557 to 1.888
     - 1.676
   * - tt_hot
     - 0.583
     - 1.569 to 1.688
     - 119
     - 1.640
     - 1.577 to 1.560
     - 0.904 to 1.915
     - 1.620
   * - ss_cold
     - 0.382
     - 1.401 to 2.017
     - 616
     - 1.982
     - 1.399 to 1.831
     - 0.495 to 1.859
     - 1.661
   * - ss_hot
     - 0.521
     - 1.564 to 1.733
     - 169
     - 1.685
     - 1.571 to 1.606
     - 0.843 to 1.894
     - 1.618
   * - ff_cold
     - 0.493
     - 1.395 to 1.921
     - 526
     - 1.887
     - 1.392 to 1.733
     - 0.618 to 1.910
     - 1.679
   * - ff_hot
     - 0.676
     - 1.593 to 1.650
     - 57
     - 1.604
     - 1.601 to 1.517
     - 0.962 to 1.925
     - 1.604

The window is narrowest at ff_hot, where Bias2 sits 11 mV above its lower
bound. With the mirror at gm/ID 4 instead of 4.5 the sizing stops, because
the window closes at ff_hot (1.697 to 1.685 V), so the mirror runs at 4.5,
at 13.3 um2 per device.

Reference current
-----------------

In weak inversion the beta multiplier gives I = n UT ln(K)/R. The devices
here run in moderate inversion, so the tool solves the loop itself,
Vgs(MR1, I) = Vgs(MR2, I/K, body at I R) + I R, with Vgs from the tables and
R from the resistor tables at the corner's res setting, and prints the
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
     - 1.36
     - 5.44
     - 5.32
   * - tt_cold
     - 118.4
     - 0.540
     - 0.427
     - 0.421
     - 1.29
     - 4.64
     - 4.52
   * - tt_hot
     - 124.8
     - 0.721
     - 0.583
     - 0.575
     - 1.37
     - 6.34
     - 6.22
   * - ss_cold
     - 130.4
     - 0.490
     - 0.382
     - 0.378
     - 1.27
     - 4.16
     - 4.02
   * - ss_hot
     - 137.5
     - 0.656
     - 0.521
     - 0.514
     - 1.39
     - 5.67
     - 5.55
   * - ff_cold
     - 104.4
     - 0.611
     - 0.493
     - 0.487
     - 1.28
     - 5.36
     - 5.25
   * - ff_hot
     - 110.1
     - 0.819
     - 0.676
     - 0.667
     - 1.40
     - 7.35
     - 7.24

The predicted supply current is 10.875 I: 3I for the rrin tails, 4I + 2d
for the folding sources, 2I for the reference, I for biasn and I/8 and I/4
for the two bias networks. I at ff_hot is 1.35 times its tt value and at
ss_cold 0.77 times, as the plan expects.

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
     - 9.04, 8.99, 9.68
     - 5.20
     - 0.89
     - +0.997, -0.999
     - 1.48
     - 1.51
   * - tt_cold
     - 8.76, 8.96, 9.92
     - 7.08
     - 1.16
     - +0.850, -0.853
     - 1.73
     - 1.65
   * - tt_hot
     - 9.15, 8.90, 9.33
     - 3.49
     - 0.80
     - +1.161, -1.162
     - 1.28
     - 1.69
   * - ss_cold
     - 7.95, 8.09, 8.96
     - 7.08
     - 1.21
     - +0.760, -0.762
     - 1.73
     - 1.81
   * - ss_hot
     - 8.30, 8.04, 8.45
     - 3.65
     - 0.81
     - +1.037, -1.039
     - 1.30
     - 1.63
   * - ff_cold
     - 9.94, 10.21, 11.29
     - 7.17
     - 1.12
     - +0.984, -0.986
     - 1.67
     - 1.51
   * - ff_hot
     - 10.39, 10.12, 10.58
     - 3.31
     - 0.89
     - +1.345, -1.346
     - 1.28
     - 1.90

gm_variation (limit 20%, stretch 10%), gm_prediction and slew_prediction
(15%) and the project row reference_current (15%) are met at every corner,
and so is the stretch row on the slew variation (5%). They stay on the
pending list until they are met on the extracted netlist of a drawn rrgm.
PSRR, start-up, the full-swing operating points and the corner crossings of
rrgm come with the next set of benches, and are not run yet.

An earlier start-up branch, a p diode and an n diode in series from biasp to
nr, was replaced after a transient run of the schematic at ss, -20 C on a
1 ms ramp left the reference under 1 nA at the end of the ramp. The diodes
stopped conducting at about 1.8 V across them, well before the reference
reached its operating point of about 1 V across the same nodes.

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
     - 24.4 to 28.5%, worst at ss_cold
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
     - 15.73 (ss_cold)
     - 1.49 (ff_hot)
     - by the stretch row only (10%)
   * - MN1 at half width
     - 11.38 (ss_cold)
     - 11.69 (ss_cold)
     - by the stretch row only (10%)
