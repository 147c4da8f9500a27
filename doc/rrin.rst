rrin input stage
================

rrin is the rail-to-rail input stage of rrgm: three n pairs and three p pairs on the same inputs, fed by six unit current sources, as in Redman-White, Section IV. In the middle of the common-mode range the n and p signal pairs conduct, and the diversion pairs (MN3, MN4 and MP3, MP4) empty the tails of the auxiliary pairs. Near either rail one polarity starves and the auxiliary pair of the other polarity takes its place. In every region four input devices carry I/2 each, so the differential gm stays near (gm/ID) I. The cell contains no bias generator, so the source gate levels come from outside (the bias network of rrgm, or the testbench).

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
   * - fp1, fp2
     - output
     - drains of the n pairs, to the p folding nodes of the summer
   * - fn1, fn2
     - output
     - drains of the p pairs, to the n mirror nodes of the summer
   * - biasn, biasp
     - input
     - gates of the n and p unit sources, each mirrored from a diode-connected copy carrying I

The internal nets ns1, ns2, ps1 and ps2 (the n and p source nodes) are labelled in the layout, so testbenches can probe them after extraction.

Devices
-------

The sizes come from ``illrail size`` at tt with a unit current of 0.5 uA, a gm target of 8.5 uS and a measured uCox(p):uCox(n) of 0.3515. ``designs/sky130/rrcomp.json`` holds the full record.

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - W (um)
     - L (um)
     - gm/ID at tt (S/A)
     - Inversion coefficient
   * - MN1 to MN6
     - nfet_g5v0d10v5
     - 7.12 (2 units)
     - 6
     - 17.0 at 0.25 uA
     - 0.85
   * - MP1 to MP6
     - pfet_g5v0d10v5
     - 20.26 (2 units)
     - 6
     - 17.1 at 0.25 uA
     - 0.94
   * - MTN1 to MTN3
     - nfet_g5v0d10v5
     - 2.11
     - 20
     - 6.0 at 0.5 uA
     -
   * - MTP1 to MTP3
     - pfet_g5v0d10v5
     - 5.9
     - 20
     - 6.0 at 0.5 uA
     -

MTN1 and MTN2 form the 2I tail of the n signal and diversion pairs, and MTN3 the sink of the n auxiliary pair. The p sources follow the same pattern.

Layout
------

``layout/rrin.tcl`` draws the cell from the design file with Magic's own device generators (``make layout``). Each input pair is a common-centroid row (dummy, A, B, B, A, dummy) of two-finger units, and the dummies have every terminal on the rail. The n devices sit inside a p-tap ring and the p devices in one n-well with n-tap rings, and the whole cell lies under the thick-oxide marker. Signal ports and the four source nodes are labelled on vertical metal3 wires that run the full height of the cell, and vdd and vss on the metal1 rings. The cell measures 43.15 by 76.14 um (3285 um2).

The wiring capacitance from ``signoff extract`` is not equal between paired nets (fn1 32.7 fF against fn2 30.3 fF, fp1 30.2 fF against fp2 29.3 fF), because the A drains sit next to the end dummies. This does not enter the DC rows. In rrgm, making every capacitance of the two halves equal gains only 2 dB of the supply rejection at 100 kHz (the rrgm guide, section Extracted netlist).

A row whose source and drain tracks cannot fit between its two gate tracks (units under about 0.8 um, as in the planted fault diversion_narrowed with units of 0.44 um) is drawn in a narrow form: every gate contact is on top, the second gate net reaches a track 0.5 um above the first through a metal1 strap, and the source and drain nets are strapped down to tracks below the row. The nominal rrin has no such row, and its GDS is the same with and without this form (compared layer by layer with a KLayout XOR).

Results
-------

The figures below come from ``signoff run signoff/rrcomp_sky130.toml`` on the extracted netlist of this layout, testbench ``benches/rrin.sp``. The variation is taken over Vcm of 0.2 to 3.1 V and the prediction error at 0.5, 1.65 and 2.8 V. Limits are 20% and 15% (project rows ``rrin_gm_variation`` and ``rrin_gm_prediction``).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm at 0.5 V (uS)
     - gm at 1.65 V (uS)
     - gm at 2.8 V (uS)
     - Variation (%)
     - Prediction error (%)
   * - tt
     - 9.19
     - 8.99
     - 9.63
     - 4.33
     - 0.77
   * - tt_cold
     - 10.17
     - 10.28
     - 11.31
     - 6.16
     - 0.46
   * - tt_hot
     - 8.19
     - 7.80
     - 8.14
     - 3.08
     - 1.04
   * - ss_cold
     - 10.11
     - 10.23
     - 11.27
     - 6.28
     - 0.43
   * - ss_hot
     - 8.15
     - 7.76
     - 8.11
     - 3.09
     - 1.03
   * - ff_cold
     - 10.22
     - 10.32
     - 11.35
     - 6.03
     - 0.48
   * - ff_hot
     - 8.23
     - 7.84
     - 8.16
     - 3.07
     - 1.08

The gm is highest near vdd, where the n pairs carry the most body bias, and the rise is largest at the cold corners.

Corner crossings
----------------

``python3 benches/crossings.py`` runs the same testbench on the schematic outside CI. The specification gives no supply range, so the low-supply crossing uses 3.0 V (10% below 3.3 V). rrin has no passive devices, so no passive corner applies.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gm at 0.5 V (uS)
     - gm at 1.65 V (uS)
     - gm at 2.8 V (uS)
     - Variation (%)
   * - ss, -20 C
     - 10.12
     - 10.27
     - 11.35
     - 6.56
   * - ff, 85 C, vdd 3.0 V
     - 8.15
     - 7.80
     - 8.21
     - 3.31
   * - sf, -20 C
     - 10.09
     - 10.33
     - 11.41
     - 6.88
   * - sf, 85 C
     - 8.14
     - 7.82
     - 8.21
     - 3.22
   * - fs, -20 C
     - 10.25
     - 10.30
     - 11.34
     - 5.93
   * - fs, 85 C
     - 8.25
     - 7.84
     - 8.16
     - 3.13

Large differential input
------------------------

With the inputs at opposite rails the diversion pairs conduct in reverse and join the n and p tails, so rrin passes far more than 2I from a folding node into a mirror node (10I at tt with inp at 3.3 V and inn at 0.1 V, in ``benches/review/rrin_full_swing.sp``). The summer of rrgm must survive this. The rule and its pending row are given in the user guide of rrcomp (``doc/rrcomp.rst``, section Inputs at opposite rails).
