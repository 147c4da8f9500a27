rrcomp design notes
===================

rrcomp turns the transconductor rrgm into an asynchronous comparator with the
feedback current comparator of "A High Bandwidth Constant gm and Slew-Rate
Rail-to-Rail CMOS Input Circuit and its Application to Analog Cells for Low
Voltage VLSI Systems" (Redman-White, Section VI, Fig. 9). Only the input stage
rrin is built so far. The summer of rrgm and the feedback current comparator
must follow the rules below when they are built, and their rows stay on the
pending list until then. The figures come from the decks in
``benches/review/`` on the schematic, and you can rerun them with the command
in each deck's header. Currents are given in units of the unit current I
(0.5 uA).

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

In rrgm a folding source of 2I + d cannot meet that draw. fp1 falls, MCP1 and
the mirror diode branch behind it go to zero current, and fn2 rises because it
receives more than MSN2 sinks. A reversal from that state restarts the summer
from zero current, which is the failure that d was added to prevent. This
consequence is reasoned from the held-node run and has not been simulated,
because rrgm is not built yet.

The summer must therefore follow this rule. At every input, vd of +3.2 V and
-3.2 V included, the folding cascodes MCP1 and MCP2 and both halves of the
mirror must keep a current above zero. Two measures are planned for it:

* a keep-alive current for the mirror from a source that no input condition
  can divert, so that the mirror gate is never discharged,
* a limit on the rise of fn1 and fn2, so that MCN1 and MCN2 stay on.

Both measures change the summer of the architecture, so they get a fresh
review when rrgm is designed (pending row ``rrcomp:review:summer_keep_alive``).

The rule is tested by the row ``rrcomp:spec:full_swing_reversal``. It applies
vd of +3.2 V, then -40 mV, and vd of -3.2 V, then +40 mV, with the 40 mV
reversal placed near each rail (Vcm 0.05 V and 3.25 V). Every reversal must
give a correct decision, with exactly one transition of q, within the
recovery limit of the specification, and ``rrcomp:spec:min_headroom`` is read
during the same transient and must stay above zero.

Feedback current comparator of rrcomp
-------------------------------------

In a clamped state the starved inverter MD1, MD2 balances at the current I_s
of MD7. MD8 offers 1.5 I_s, so it sits in triode, and with about 0.1 V across it
(the level the deck assumes) the trip point is set by MD2 alone at
x = 3.2 V - Vsg(MD2). The clamp on the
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
