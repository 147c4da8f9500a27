rrcomp design notes
===================

rrcomp turns the transconductor rrgm into an asynchronous comparator with the
feedback current comparator of "A High Bandwidth Constant gm and Slew-Rate
Rail-to-Rail CMOS Input Circuit and its Application to Analog Cells for Low
Voltage VLSI Systems" (Redman-White, Section VI, Fig. 9). The input stage
rrin is built and rrgm is being built, while the feedback current comparator
is not. The rows that cover the points below stay on the pending list until
their benches exist. Unless the text names another source, the figures come
from the decks in ``benches/review/`` on the schematic, and you can rerun
them with the command in each deck's header. Currents are given in units of
the unit current I (0.5 uA).

Current summer of rrgm
----------------------

In normal operation rrin draws at most 2I out of one folding node, and the
folding sources carry 2I + d (d about I/4), so neither the folding cascodes
MCP1 and MCP2 nor the mirror ever reach zero current. That limit does not hold
when the inputs sit at opposite rails. With inp at 3.3 V and inn at 0.1 V,
MP6 pulls ps2 below ns1, so MN3, whose gate is at 3.3 V, conducts in reverse
from ns1 into ps2. MP4 likewise conducts from ns2 into ps1. The diversion
pairs then join the n and p tails, and current flows from fp1 through MN1 and
MN5 straight into fn2, limited only by the input devices. The swapped inputs
do the same from fp2 into fn1.

The deck ``rrin_full_swing.sp`` holds fp1 and fp2 at 2.7 V and fn1 and fn2 at
0.6 V, as the rrin testbench does, and gives the results below. Because the
nodes are held, the draw is the demand on the summer, not the current that
will flow in rrgm. The last column is the differential input beyond which the
draw out of fp1 exceeds 2I + d, with inp at 3.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Out of fp1
     - Into fn2
     - ns1, ps2 (V)
     - ns2, ps1 (V)
     - vd above 2.25I (V)
   * - tt, 27 C
     - 10.0I
     - 10.0I
     - 1.779, 1.719
     - 1.796, 1.736
     - 2.85
   * - ss, -20 C
     - 5.0I
     - 5.0I
     - 1.775, 1.752
     - 1.799, 1.775
     - 3.04
   * - ff, 85 C
     - 16.4I
     - 16.4I
     - 1.776, 1.677
     - 1.791, 1.693
     - 2.64

In rrgm that draw stops short of a DC failure. A study of the planned summer
around the project's rrin with ideal folding sources and cascode biases at
tt, ss_cold and ff_hot, reported in the architecture (Current summer and bias
network), found that fn2 rises to about 2.0 V. MCN2 then turns off and chokes
the reverse path, while MCP1 and the mirror keep about I + d. The swapped
inputs turn MCP2 off in the same way. The cost is time. From that state a
40 mV reversal at Vcm 0.05 or 3.25 V takes 94 to 135 ns before the output
current changes sign for good, and up to about 410 ns to settle. The decks of
this project have not run that study.

The summer therefore stays plain, with folding sources of 2I + d (d about
I/4), no keep-alive current and no catch devices. Full swing is covered by
two project rows, each pending until its bench exists.

.. list-table::
   :header-rows: 1

   * - Row
     - Stimulus
     - Requirement at every corner
   * - ``rrcomp:spec:full_swing_reversal``
     - The inputs sit at opposite rails for 2 us, (inp, inn) at
       (3.25, 0.05) V or (0.05, 3.25) V. Only the crossing input then moves,
       in 1 ns, so the pair ends at Vcm 0.05 or 3.25 V with 40 mV of the
       opposite sign.
     - A correct decision, with exactly one transition of q and the new
       level reached and kept within 1 us. The delay is printed against a
       goal of 150 ns, which is not a gate.
   * - ``rrcomp:spec:supply_any_state``
     - vd of +0.4 and -0.4 V, and both opposite-rail states
     - Supply current (iq_any_ua) of 12 uA or less

The comparator adds its own 50 to 100 ns to the summer's delay, so the
150 ns goal is expected to stay unmet with the plain summer. If either row
or the goal needs more, the measures held in reserve are, in order of their
effect:

* A reverse blocker inside rrin (a pfet in series with the drains of the n
  diversion pair, gate on ns1, and an nfet in series with the drains of the
  p diversion pair, gate on ps1), together with catch devices that limit the
  rise of fn1 and fn2 and the fall of fp1 and fp2. In the study this pair
  reached the sign change in 35 to 74 ns and drew 0.41 uA, only at full
  swing.
* A keep-alive current into the diode node of the mirror, which alone gains
  under 10 ns.

The blocker needs no bias, and it is also the first measure if the supply
row fails. Alone it lets fn2 reach 3.2 V and slows one reversal to about
500 ns, and catches without it reopen the reverse path. The catch gates need
levels near or beyond the rails. An n catch on fp1 needs a gate above vdd
unless it sits in an isolated p-well, and the p catch on fn1 needs a gate
near vss (below it at ss_cold), so the catches must be biased from levels
that exist on the chip.

This change of the summer has had its fresh review. Its findings are in the
design review, in the sections Second review and Review of the changed plan.

Feedback current comparator of rrcomp
-------------------------------------

In a clamped state the starved inverter MD1, MD2 balances at the current I_s
of MD7. MD8 can carry three times I_s or more (finding 17 of the design
review), so it sits in triode, and with about 0.1 V across it (the level the
deck assumes) the trip point is set by MD2 alone at x = 3.2 V - Vsg(MD2). The
deck ran with MD8 at 1.5 I_s, which places the trip point in the same way
because MD8 is in triode in both cases. The clamp on the
low side of x is MD3, which holds x just below the trip point with y a gate
voltage above it. y can never rise above the source of MD2, so the trip point
must sit low enough for MD3 to have headroom.

The deck ``md2_vsg.sp`` places a pfet_g5v0d10v5 with its source at 3.2 V,
its body at 3.3 V and its drain at 1.65 V, and reads Vsg at three currents.
A short MD2 puts the trip point near 2.1 V.

.. list-table::
   :header-rows: 1

   * - MD2 size, corner
     - Vsg at 0.5 uA (V)
     - Vsg at 0.75 uA (V)
     - Vsg at 1 uA (V)
     - Trip point (V)
   * - W 1 um, L 0.5 um, tt, 27 C
     - 0.93
     - 0.96
     - 0.98
     - 2.22 to 2.27
   * - W 0.42 um, L 1 um, tt, 27 C
     - 1.15
     - 1.20
     - 1.25
     - 1.95 to 2.05
   * - W 0.42 um, L 3.4 um, tt, 27 C
     - 1.43
     - 1.55
     - 1.65
     - 1.55 to 1.77
   * - W 0.42 um, L 3.4 um, ss, -20 C
     - 1.54
     - 1.65
     - 1.74
     - 1.46 to 1.66
   * - W 0.42 um, L 3.4 um, ff, 85 C
     - 1.31
     - 1.43
     - 1.54
     - 1.66 to 1.89

The same deck reads the y that an nfet_g5v0d10v5 follower of W 10 um and
L 0.5 um, standing in for MD3, needs to hold x. A narrower MD3 needs more.

.. list-table::
   :header-rows: 1

   * - Corner
     - y for x at 2.1 V (V)
     - y for x at 1.65 V (V)
   * - tt, 27 C
     - 3.13 to 3.16
     - 2.61 to 2.64
   * - ss, -20 C
     - 3.27 to 3.29
     - 2.75 to 2.77
   * - ff, 85 C
     - 2.97 to 3.01
     - 2.45 to 2.49

The ranges cover clamp currents of 0.5 to 1 uA. With the trip point at
2.1 V, MD3 needs y above the 3.2 V source of MD2 at ss, -20 C, so the clamp
fails there. At 1.65 V it keeps at least 0.4 V in hand at every corner run.

MD2 must therefore be narrow and long, for a Vsg of about 1.55 V at I_s. At
I_s of 0.75 uA (1.5 times the unit current) W 0.42 um and L 3.4 um meets that
at tt and puts the trip point near 1.65 V. Because I_s follows the reference,
which is expected at about 0.75 times its tt value at ss_cold and 1.35 times
at ff_hot, the spread is smaller than a fixed current shows. The run gives
1.54 V at 0.5 uA at ss, -20 C and at 1 uA at ff, 85 C, a trip point of 1.66 V
in both. The size is a starting point for the sizing, and the DC sweep of
the x-to-y transfer curve decides.

The rule is gated by the row ``rrcomp:spec:trip_point`` at every corner, from
that DC sweep:

* the trip point must lie between 1.4 V and 1.9 V, which covers the run above
  at W 0.42 um, L 3.4 um over the three corners and 0.5 to 1 uA,
* at each clamp level, the y that holds x must leave the driving inverter
  device (MD2 at the upper level of y, MD1 at the lower) a Vds above its
  Vdsat from the tables.

The tool test ``rrcomp:test:trip_point_sweep`` compares the swept trip point
with a hand calculation.
