rrcomp comparator
=================

rrcomp is an asynchronous rail-to-rail comparator. The transconductor rrgm
turns the differential input into a current on the node x, and the feedback
current comparator of "A High Bandwidth Constant gm and Slew-Rate
Rail-to-Rail CMOS Input Circuit and its Application to Analog Cells for Low
Voltage VLSI Systems" (Redman-White, Section VI, Fig. 9) turns that current
into a logic level on q. q is high when inp is above inn. The block needs
only its supply, because rrgm carries its own reference and its biasn and
biasp nets set the starving current of the comparator.

``illrail size`` sizes the comparator from the device tables, then runs its
own ngspice sweep of the sized circuit at every corner for the trip point,
the clamp levels, the node capacitances and the recovery estimate. It writes
all of them into ``designs/sky130/rrcomp.json``. ``illrail netlist`` writes
``cells/sky130/rrcomp.spice`` with rrgm as an instance, and ``illrail
symbols`` writes ``xschem/sky130/rrcomp.sym``. rrcomp has no layout yet.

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
   * - q
     - output
     - high when inp is above inn; it swings from rail to rail and drives
       one logic input (the testbenches load it with 10 fF)

The nets x (output of rrgm), y (output of the starved inverter), ps and ns
(sources of MD2 and MD1), and, inside the instance XGM, the nets of rrgm keep
their names, so testbenches can probe them.

Design
------

**Starved inverter.** MD1 and MD2 form an inverter from x to y. MD7, a copy
of the n tail source of rrin at 1.5 times its width, limits the branch to
I_s = 1.5I. MD8 on biasp can carry 3.6 to 3.7 times I_s at every corner, so
it sits in triode with about 50 mV across it, and MD2 sets the transition
with its full gm. The trip point is therefore close to vdd less the triode
drop of MD8 and the Vsg of MD2 at I_s. MD2 is narrow and long (0.42 by
3.7 um) for a Vsg of 1.55 V at I_s at tt, which puts the trip point near
1.68 V. MD1 is short (1 by 0.5 um), so it loads x with well under 1 fF.

**Clamps.** MD3 (n, drain vdd) and MD4 (p, drain vss) are source followers
from y back to x. Near the trip point neither conducts and x integrates the
summer's current. Once y has moved by about a threshold, one of them takes
the summer's current, so in a clamped state x stays within about 20 mV of the
trip point and the summer's cascodes keep their bias. The followers are the narrowest of a list
of widths for which the tables place y, at the slewing current 2I and with
x at the tables' trip point, at or below vdd less the Vdsat of MD2 (upper
level) and at or above the Vdsat of MD1 (lower level), at every corner. The tables, which leave out the drop of MD8, place the trip
point about 70 mV above the sweep at tt, so the rule keeps no further margin,
and it gives 6 um at 0.5 um.

**Output inverter.** MD5 and MD6 are at the minimum width of 0.42 um. MD5
has a channel of 2 um and MD6 one longer by the measured uCox(p):uCox(n)
ratio (5.69 um), so the inverter switches near mid-supply. Both are weak on
purpose, because y sits between the rails in every state: about 0.4 V and
2.7 V when clamped, and near 2 V in the balanced state that the quiescent row
reaches at vd of 0. A first sizing with MD5 at 1.19 um and MD6 at 0.42 um,
both 2 um long, drew 11.19 uA in that state at ff_hot, 1.37 uA more than the
present inverter on the same rrgm.

Devices
-------

Sizes from ``illrail size``. The gm/ID and Vdsat columns are from the tables
at I_s and tt.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Connection
     - Role
   * - MD1
     - nfet_g5v0d10v5
     - 1
     - 0.5
     - y, x, ns, vss
     - inverter n device, gm/ID 16.2 S/A
   * - MD2
     - pfet_g5v0d10v5
     - 0.42
     - 3.7
     - y, x, ps, vdd
     - inverter p device, sets the trip point, gm/ID 3.3 S/A, Vdsat 0.47 V
   * - MD3
     - nfet_g5v0d10v5
     - 6
     - 0.5
     - vdd, y, x, vss
     - follower, holds x when the summer sinks current
   * - MD4
     - pfet_g5v0d10v5
     - 6
     - 0.5
     - vss, y, x, vdd
     - follower, holds x when the summer sources current
   * - MD5
     - pfet_g5v0d10v5
     - 0.42
     - 2
     - q, y, vdd, vdd
     - output inverter
   * - MD6
     - nfet_g5v0d10v5
     - 0.42
     - 5.69
     - q, y, vss, vss
     - output inverter
   * - MD7
     - nfet_g5v0d10v5
     - 3.16
     - 20
     - ns, biasn, vss, vss
     - starving source, I_s = 1.5I (0.75 uA at tt)
   * - MD8
     - pfet_g5v0d10v5
     - 5.9
     - 4
     - ps, biasp, vdd, vdd
     - starving source in triode, able to carry 3.6 I_s

Sizing settings are in the ``[rrcomp]`` section of
``designs/sky130/rrcomp.targets.toml``: the ratio of I_s to I, the ratio of
MD8's capacity to I_s (3 or more), MD8's channel, MD2's Vsg at I_s, MD1's
size, the follower channel and margin, and the output inverter's channel.

Transfer curve and clamp levels
-------------------------------

The tool forces x with a voltage source, sweeps it from 0 to 3.3 V and reads
y. The trip point is the x at which y crosses VDD/2. The clamp levels are the
y of the closed loop at Vcm 1.65 V and vd of +400 and -400 mV, and the x
travel is the change of x from vd of -40 mV to +40 mV. The node capacitances
are the sums of the BSIM gate, drain and source capacitances of the devices
on each node at vd of +40 mV.

The trip bench (``benches/trip.sp``) reads the same curve on a slow
transient ramp of x (3.3 V in 3.3 ms) instead of a DC sweep, because in the
kit's HSPICE mode, which the sign-off command sets, every point of a DC
sweep of this circuit needs gmin stepping, and one sweep took 160 s. The
ramp reads the trip point within 2 mV of the tool's DC sweep. The bench
also reads the room of MD2 at the upper level, and of MD7 and MD1 at the
lower level, as Vds less Vdsat from the tables at the voltages of the nets.

The tool's figures are in the design file of commit 8ad4a1b. The bench's
figures come from the run of that commit named under Results.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point, tool (V)
     - Trip point, bench (V)
     - Lower y (V)
     - Upper y (V)
     - x clamped (V)
     - x travel (mV)
     - C_x (fF)
     - C_y (fF)
     - MD2 room (mV)
     - MD7 room (mV)
     - MD1 room (mV)
   * - tt
     - 1.680
     - 1.681
     - 0.442
     - 2.678
     - 1.665 to 1.691
     - 21.5
     - 6.8
     - 11.7
     - 84
     - 163
     - -242
   * - tt_cold
     - 1.723
     - 1.724
     - 0.414
     - 2.785
     - 1.710 to 1.732
     - 19.1
     - 6.8
     - 11.3
     - 86
     - 195
     - -236
   * - tt_hot
     - 1.630
     - 1.631
     - 0.480
     - 2.549
     - 1.613 to 1.645
     - 25.0
     - 6.9
     - 12.0
     - 80
     - 125
     - -243
   * - ss_cold
     - 1.686
     - 1.688
     - 0.318
     - 2.802
     - 1.672 to 1.699
     - 23.0
     - 6.9
     - 10.8
     - 71
     - 108
     - -250
   * - ss_hot
     - 1.594
     - 1.595
     - 0.392
     - 2.565
     - 1.576 to 1.618
     - 30.7
     - 7.0
     - 11.8
     - 66
     - 51
     - -257
   * - ff_cold
     - 1.745
     - 1.747
     - 0.495
     - 2.751
     - 1.734 to 1.753
     - 17.0
     - 6.7
     - 11.8
     - 108
     - 264
     - -225
   * - ff_hot
     - 1.644
     - 1.646
     - 0.548
     - 2.508
     - 1.629 to 1.657
     - 22.4
     - 6.8
     - 12.2
     - 103
     - 172
     - -234

At the lower level y sits a Vsg of MD4 (about 1.25 V) below x, while MD1's
source ns sits a Vgs of MD1 below x. y is then within 10 mV of ns, so MD1
conducts in triode as a closed switch, and MD7, which stays saturated, sets
the current. The project row ``trip_md1_room``, which asks for MD1 to stay
saturated there, is therefore not met at any corner. The row
``trip_md7_room`` checks the device that does hold the current.

Results
-------

The figures in this section come from ``signoff sim
signoff/rrcomp_sky130.toml rrin gm slew reference psrr startup decision
recovery supply trip clamp offset fullswing --schematic -j 6``, run on
2026-12-25 on the schematic of commit 8ad4a1b (the bias nets of rrgm
decoupled, its two reference branches at I/2, the mirror MSN1 and MSN2 at
2.03/14 um). This guide calls it the run of commit 8ad4a1b. The decision row
runs the transient of the locked table at 13 levels of Vcm from 0.05 to
3.25 V. The recovery bench runs the same transient on three comparators at
Vcm 0.5, 1.65 and 2.8 V in one deck. The delay is taken from each reversal
to the last crossing of VDD/2 by q, the slower of the two directions.

The committed design differs from that of commit 8ad4a1b only in rrgm's
reference resistor (29.17 against 29.13 um a segment), its unit-current trim
and MB4 (91.2 against 90.04 um). Its rows on the schematic, from ``signoff run
signoff/rrcomp_sky130.toml`` of 2026-12-25, move by 0.2% or less (for
example recovery_vcm2p8 142.7 against 142.5 ns, supply_any_state 11.92
against 11.94 uA), except the small margins of settled_headroom (18.6 against
18.3 mV) and trip_md7_room (52.0 against 51.0 mV). ``signoff/pending`` quotes
the figures of the committed design.

.. list-table::
   :header-rows: 1

   * - Corner
     - Correct decisions
     - Slowest decision (ns)
     - Recovery at 0.5 V (ns)
     - At 1.65 V (ns)
     - At 2.8 V (ns)
     - Spread (%)
     - Phase margin, +40 and -40 mV (degrees)
   * - tt
     - 13 of 13
     - 122.6
     - 102.7
     - 104.8
     - 119.5
     - 16.4
     - 90.7, 88.8
   * - tt_cold
     - 13 of 13
     - 133.2
     - 103.7
     - 115.0
     - 129.9
     - 25.3
     - 89.5, 88.2
   * - tt_hot
     - 13 of 13
     - 116.4
     - 105.1
     - 98.6
     - 113.9
     - 15.6
     - 92.4, 90.6
   * - ss_cold
     - 13 of 13
     - 147.8
     - 114.2
     - 126.1
     - 142.5
     - 24.8
     - 99.5, 90.6
   * - ss_hot
     - 13 of 13
     - 127.0
     - 114.6
     - 107.6
     - 124.0
     - 15.2
     - 101.5, 95.4
   * - ff_cold
     - 13 of 13
     - 117.8
     - 92.1
     - 101.8
     - 114.9
     - 24.8
     - 85.0, 87.0
   * - ff_hot
     - 13 of 13
     - 103.7
     - 94.8
     - 87.9
     - 101.8
     - 15.8
     - 88.4, 89.0

All 91 decisions are correct, and on the schematic every recovery delay
meets the 150 ns limit, with 7.5 ns in hand at ss_cold and Vcm 2.8 V. With
rrgm's extracted netlist in place of its schematic, the recovery rows fail
(at Vcm 2.8 V already at tt, and at all three levels at ss_cold). The slower
direction is the one in which q rises, from vd of -400 mV to +40 mV, at
every level but Vcm 0.5 V, and it grows with Vcm. The slowest decision of
all, 147.8 ns at ss_cold, falls at Vcm 2.2 V, a level that the recovery rows
do not judge, and it is 2.2 ns inside 150 ns. The stretch row
``recovery_spread`` (25%) is exceeded at tt_cold, with 25.3%, and met at the
other six corners.

In the run of commit 2463b8d, before the bias nets were decoupled and the
reference branches halved, the worst delays at Vcm 0.5, 1.65 and 2.8 V were
117.1, 121.9 and 137.9 ns, and the spread at tt_cold was 24.8%. Before that
the mirror was enlarged from 1.45/10 um to 2.03/14 um for the offset (see
Offset), which cost 19.3 ns of recovery at ss_cold and Vcm 2.8 V (118.6 ns
with the first mirror).

The supply currents are given under Supply current.

False edges
~~~~~~~~~~~

The project row ``no_false_edge`` counts the crossings of VDD/2 by q after
the step of vd from -40 to -400 mV, which keeps the sign of vd, so q must
stay low. It is missed at one of the 91 points. At ff_hot and Vcm 0.5 V, q
rises to 1.69 V, 37 mV past VDD/2, 29 ns after the step, and the row counts
two crossings. Before the bias nets were decoupled, the row was missed at four
points (Vcm 0.5 V at tt_hot, ss_hot and ff_hot, and 0.25 V at ff_hot), with q
up to 2.11 V. The decision post also prints ``hold_excursion_pct``, the
largest move of q toward the other level in that window, as a share of VDD.
It is at most 51.1% (ff_hot, Vcm 0.5 V), against 64% before, and 42.7% at
tt_hot and 41.9% at ss_hot at the same level.

The pulse is not a bias-net kick. More capacitance on Bias1 and Bias2 moves
its peak by under 20 mV on the decision bench at ff_hot and Vcm 0.5 V, run
outside CI:

.. list-table::
   :header-rows: 1

   * - Capacitors on Bias1 and Bias2
     - Peak of q (V)
   * - as built
     - 1.687
   * - CB2 doubled
     - 1.705
   * - CB1 doubled
     - 1.677
   * - both tripled
     - 1.698

The pulse follows the swing of x after the step has kicked the folding nodes
(see Cascode headroom below). The row stays on the pending list.

Cascode headroom
~~~~~~~~~~~~~~~~

Three project rows judge the folding cascodes MCP1, MCP2, MCN1 and MCN2 on
the transient of the recovery bench at its three levels.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``min_headroom``
     - least Vds less Vdsat over the whole transient (``min_headroom_mv``)
     - 0 mV or more
   * - ``settled_headroom``
     - least Vds less Vdsat at the last point of each 2 us hold, in the
       settled clamped states (``settled_headroom_mv``)
     - 0 mV or more
   * - ``cascode_current``
     - least drain current over the whole transient, as a share of the
       floor current d (``cascode_floor_share``)
     - 0.5 or more

Vdsat comes from the device tables at the voltages of the labelled nets.
``cascode_current`` reads each drain current from the terminal voltages
through the tables, as the forward less the reverse term,
W/L (F(Vgs, Vsb) - F(Vgd, Vdb)), with F the table's current per square at
Vds = 1 V. A branch that restarts from zero therefore reads near zero, and a
reversed one reads below zero. d is the fold floor times the corner's unit
current in the design file. The post also prints the least current as
``cascode_min_na``, and it writes the device, level and hold or time of each
least value to ``post.log`` in the run folder of the corner.

At the operating points that ``tests/cases/cascode_current`` compares with
ngspice at tt, the table current agrees within 15% in saturation (Vds of 0.8
to 1.15 V). The triode and reversed points read 9 to 27% high, because the
tables are taken at a Vds of 1 V, and the test accepts 30% there.

The figures below come from the run of commit 8ad4a1b.

.. list-table::
   :header-rows: 1

   * - Corner
     - min_headroom_mv (mV)
     - settled_headroom_mv (mV)
     - cascode_min_na (nA)
     - d (nA)
     - cascode_floor_share
   * - tt
     - -409.8
     - 40.6
     - -934
     - 224.5
     - -4.16
   * - tt_cold
     - -524.1
     - 19.9
     - -1777
     - 185.0
     - -9.61
   * - tt_hot
     - -288.7
     - 70.6
     - -403
     - 269.1
     - -1.50
   * - ss_cold
     - -566.5
     - 18.3
     - -1510
     - 165.3
     - -9.13
   * - ss_hot
     - -290.5
     - 68.0
     - -311
     - 240.8
     - -1.29
   * - ff_cold
     - -483.9
     - 22.1
     - -1973
     - 215.0
     - -9.18
   * - ff_hot
     - -290.7
     - 74.9
     - -514
     - 312.7
     - -1.64

``settled_headroom`` is met at every corner. Its least value is always
MCN1's at Vcm 2.8 V at the end of the +400 mV hold, 18.3 mV at ss_cold.

``min_headroom`` and ``cascode_current`` are missed at every corner, and
both are worst after the step of vd from -40 to -400 mV. ``min_headroom`` is
worst at ss_cold, for MCP2 at Vcm 1.65 V 8.9 ns after the step. At the other
corners its least value falls at Vcm 0.5 V, 8.7 to 12.7 ns after the same
step (MCN1 at tt, tt_cold and ff_cold, MCP2 at the hot corners). The least
cascode current is MCP2's at Vcm 1.65 V, 1.6 to 3.1 ns after the step, at
every corner. The step kicks x up by about 0.5 V within 1 ns (from 1.674 to
2.19 V at ss_cold), while fp2 falls from 2.35 to 1.46 V over 11 ns as MN2 and
MN6 take their new current. x therefore stays above fp2 until the clamp has
pulled x back, about 17 ns after the step at ss_cold (x at 1.455 V and fp2
at 1.599 V 21 ns after it), and x is back at its clamped level 41 ns after
the step. This is the case of finding 24 of the design review (section
Review of the bias nets, supply, offset and layout labels). The decoupling
capacitors hold every bias net within 16.1 mV (row ``bias_kick``, see the
rrgm guide, section Decoupling capacitors), and they move ``min_headroom``
only from -577.7 to -566.5 mV at ss_cold. The margin also dips during each
reversal, when x runs past the trip point before the other follower takes
the summer's current (at tt up to 0.69 V above it when q rises and 0.50 V
below it when q falls).

``cascode_current`` is missed for the same reason, because MCP2 conducts
from x into fp2 while x is above it. The reversal starts 1.2 to 2.2 ns after
the step and lasts 4.5 ns (tt_hot, ff_hot) to 11 ns (ss_cold), and MCP2
stays under d/2 until 17 ns (ff_hot) to 35 ns (ss_cold) after the step. MCP2
reverses at Vcm 2.8 V as well, down to -3.0 d at tt_cold. Apart from these
reversals, each of the four cascodes falls below d/2 within 9 ns of some
step at every level and corner, so the row would be missed without them.
The places and times of the least values, these timings and the swing of x
at the reversals were read from the waveforms of the same run with the
recovery post's own functions, outside CI.

The measures left for both rows (a faster y, less capacitance on y, more
capacitance on x) touch only the comparator and come with the layout of
rrcomp, so both rows stay on the pending list. The recovery delays are met on
the schematic only.

In the settled states of an ngspice run at tt with a sense source in the
drain of each cascode (integration method gear, because the trapezoidal
method rings in those sources), the table current reads 16 to 31% above
ngspice's drain current for the p cascodes and 12% below to 7% above it
for the n cascodes. During the steps the drain current also carries the
charging current of the drain capacitance, so it is no check of the
channel current there.

Supply current
--------------

The supply bench sweeps Vcm from 0 to 3.3 V at vd of -40 mV, 0 and +40 mV
for the quiescent row, then at vd of -0.4 and +0.4 V, and takes the two
opposite-rail states as operating points. The project row
``supply_any_state`` takes the greatest of the last four states
(``iq_any_ua``). The figures below come from the run of commit 8ad4a1b.

.. list-table::
   :header-rows: 1

   * - Corner
     - Quiescent, vd of -40, 0, +40 mV, iq_max_ua (uA)
     - vd of -0.4 V, iq_vd_negative_ua (uA)
     - vd of +0.4 V, iq_vd_positive_ua (uA)
     - (inp, inn) at (0.05, 3.25) V, iq_rails_negative_ua (uA)
     - (3.25, 0.05) V, iq_rails_positive_ua (uA)
   * - tt
     - 6.38
     - 7.03
     - 6.01
     - 8.49
     - 6.00
   * - tt_cold
     - 5.28
     - 5.77
     - 4.94
     - 6.95
     - 4.93
   * - tt_hot
     - 7.96
     - 8.46
     - 7.23
     - 10.25
     - 7.22
   * - ss_cold
     - 4.70
     - 5.14
     - 4.39
     - 6.18
     - 4.38
   * - ss_hot
     - 6.98
     - 7.54
     - 6.44
     - 9.14
     - 6.42
   * - ff_cold
     - 6.15
     - 6.73
     - 5.77
     - 8.11
     - 5.75
   * - ff_hot
     - 9.50
     - 9.87
     - 8.44
     - 11.94
     - 8.42

Both rows are met at every corner. The quiescent row keeps 2.50 uA in hand
at ff_hot. The greatest state at every corner is the one with inp at 0.05 V
and inn at 3.25 V, in which the mirror of rrgm carries 4I + 2d, all of which
MD3 supplies from vdd. At ff_hot it draws 11.94 uA, 0.06 uA inside the
12 uA of ``supply_any_state``.

The row is met because the two reference branches of rrgm run at I/2, while
the biasn branch stays at I (the rrgm guide, section Reference branches and
supply current). This takes about I from the supply. ``illrail refine`` was
run again on the changed rrgm, and its trims were 1.0293 on the unit
current, 0.7 on MB1 and 2.0 on MB4. Since rrgm's resistor is solved through
the drawn copies (the rrgm guide, section Reference current), the unit-current
trim is 0.9963, and the supply current in any input state is 11.92 uA at
ff_hot.

The measures tried for the row are listed below, each with the inputs at
(0.05, 3.25) V at ff_hot on the schematic.

.. list-table::
   :header-rows: 1

   * - Change
     - Supply at ff_hot (uA)
     - Other effect
     - Verdict
   * - none (the design of commit 2463b8d)
     - 12.21
     -
     - row missed
   * - I_s at 1I, on the first sizing (mirror 1.45/10 um)
     - 11.84
     - recovery of 146.4 ns at ss_cold and Vcm 2.8 V, against 118.6 ns
     - not taken
   * - reference and biasn branches at I/2, copies plainly halved
     - 11.13
     - the folding floor empties at Vcm 2.8 V, and the recovery takes 302
       to 442 ns at five corners
     - not taken
   * - reference and biasn branches at I/2, copies drawn through the width
       sweep of the tables at tt
     - 11.73
     - the n and p tail currents part by up to 7.5%, and the gm variation
       rises to 12.47%
     - not taken
   * - the two reference branches at I/2, the biasn branch at I
     - 11.94
     - recovery of 142.5 ns at ss_cold and Vcm 2.8 V, gm variation 7.41%
     - taken

I_s at 1I has not been tried with the enlarged mirror. The reverse blocker in
rrin, which changes the architecture and which finding 22 of the design
review names as the second measure, was not needed and has not been built.

Clamp loop
----------

The clamp bench (``illrail/clamp.py``, run by the sign-off command for each
corner) copies the netlist, moves the gates of MD3 and MD4 onto a new net
yf, and puts a probe between y and yf. One copy injects a voltage in series
and another a current into yf, and the return ratio is
T = (Tv Ti - 1)/(Tv + Ti + 2) from the two runs (Middlebrook's double
injection), with Tv = -v(y)/v(yf) and Ti the ratio of the currents. The phase
margin is read where the magnitude of T falls through 1. Both clamped states are run at
Vcm 1.65 V, with vd of +40 and -40 mV, the smallest clamp current of the
decision row.

In the run of commit 8ad4a1b the loop gain at low frequency is 20 to 34 dB,
and it crosses unity at 5.2 to 18.6 MHz with 85.0 to 101.5 degrees of margin
(table under Results), so q cannot ring in a clamped state. The voltage
injection alone is not usable here, because from a few hundred megahertz
up the gate capacitance of the followers carries the injected signal around
the loop and Tv rises again above one.

``benches/review/clamp_step.py`` checks the bench with a second simulation,
outside CI. It steps 20 nA into x of a clamped comparator and fits the time
constant with which y moves to its new level, which for a loop with a margin
near 90 degrees must be close to 1/(2 pi f_unity) of the return ratio. The
table below was taken on the design before commit 8ad4a1b, and its phase
margins are those of that design.

.. list-table::
   :header-rows: 1

   * - Corner, state
     - Phase margin (degrees)
     - 1/(2 pi f_unity) (ns)
     - Step time constant (ns)
     - Overshoot of y (%)
   * - tt, +40 mV
     - 90.9
     - 18.6
     - 21.0
     - 0.0
   * - tt, -40 mV
     - 87.7
     - 9.6
     - 13.3
     - 0.0
   * - ss_cold, +40 mV
     - 102.8
     - 33.2
     - 34.1
     - 0.1
   * - ss_cold, -40 mV
     - 90.3
     - 10.2
     - 14.0
     - 0.0
   * - ff_hot, +40 mV
     - 86.4
     - 13.6
     - 16.1
     - 0.0
   * - ff_hot, -40 mV
     - 87.0
     - 9.4
     - 12.9
     - 0.0

The time constants agree within 3 to 39%, and y does not overshoot, as a
margin near 90 degrees requires. A factor of 2 in the unity-gain frequency,
or a loop read in the wrong state, would show here.

Recovery estimate
-----------------

The tool estimates the recovery at each corner and level as the sum of three
terms, and the recovery bench prints the estimate beside its own delay
(``estimate_vcm0p5_ns`` and so on).

* Mirror slew: the mirror gate md moves between the Vgs of MSN1 at its
  current after the 400 mV overdrive (d to 4I + d, by which pairs conduct at
  that Vcm) and at balance, charged by the difference of the two currents,
  C_md dV / dI.
* x travel: x moves from its clamp level to the trip point at Gm times
  40 mV into C_x, with Gm from the tables.
* y slew: y moves from its clamp level to VDD/2 with the current
  I(MD2) - I(MD1) that the tool's sweep reads with y held at VDD/2, as x
  keeps moving at the same rate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vcm 0.5 V: estimate (mirror + x + y), bench (ns)
     - Vcm 1.65 V (ns)
     - Vcm 2.8 V (ns)
   * - tt
     - 39 (19 + 0 + 20), 103
     - 42 (27 + 0 + 15), 105
     - 55 (40 + 0 + 15), 119
   * - tt_cold
     - 42 (18 + 0 + 24), 104
     - 45 (21 + 0 + 24), 115
     - 55 (39 + 0 + 15), 130
   * - tt_hot
     - 38 (23 + 0 + 15), 105
     - 44 (28 + 0 + 15), 99
     - 57 (42 + 0 + 15), 114
   * - ss_cold
     - 45 (19 + 0 + 26), 114
     - 48 (22 + 0 + 26), 126
     - 60 (43 + 0 + 17), 143
   * - ss_hot
     - 42 (24 + 0 + 17), 115
     - 48 (30 + 0 + 17), 108
     - 61 (44 + 0 + 17), 124
   * - ff_cold
     - 38 (16 + 0 + 21), 92
     - 40 (19 + 0 + 21), 102
     - 49 (36 + 0 + 13), 115
   * - ff_hot
     - 34 (21 + 0 + 13), 95
     - 39 (26 + 0 + 13), 88
     - 51 (38 + 0 + 13), 102

The bench's delay, from the run named under Results, is 2.0 to 2.8 times
the estimate. The main term that it leaves out is the summer itself: after the reversal the folding nodes fp1
and fp2 and the mirror sources must settle before the output current changes
sign, and the architecture's study of the summer alone gave 28 to 54 ns for
that. The estimate is printed and not gated.

Inputs at opposite rails
------------------------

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
two project rows. The supply row runs in the supply bench (section Supply
current). The full-swing reversal runs in its own bench (section Full-swing
reversal).

.. list-table::
   :header-rows: 1

   * - Row
     - Stimulus
     - Requirement at every corner
   * - ``rrcomp_sky130:spec:full_swing_reversal``
     - The inputs sit at opposite rails for 2 us, (inp, inn) at
       (3.25, 0.05) V or (0.05, 3.25) V. Only the crossing input then moves,
       in 1 ns, to 40 mV past the held one, so the pair ends at Vcm 0.03 or
       3.27 V with 40 mV of the opposite sign.
     - A correct decision, with exactly one transition of q and the new
       level reached and kept within 1 us. The delay is printed against a
       goal of 150 ns, which is not a gate.
   * - ``rrcomp_sky130:spec:supply_any_state``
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

The blocker needs no bias. The supply row no longer needs it (section Supply
current). Alone it lets fn2 reach 3.2 V and slows one reversal to about
500 ns, and catches without it reopen the reverse path. The catch gates need
levels near or beyond the rails. An n catch on fp1 needs a gate above vdd
unless it sits in an isolated p-well, and the p catch on fn1 needs a gate
near vss (below it at ss_cold), so the catches must be biased from levels
that exist on the chip.

Full-swing reversal
-------------------

The fullswing testbench holds four comparators in one deck, each with 10 fF
on q. In each case the inputs sit at opposite rails for 2 us. Only the input
that must cross then moves, in 1 ns, to end 40 mV past the held one, and the
run continues to 3.5 us, so every decision has 1.5 us to settle. Because the
held input stays at 0.05 or 3.25 V, the pair ends at Vcm 0.03 or 3.27 V.

.. list-table::
   :header-rows: 1

   * - Case
     - Held (inp, inn) (V)
     - Moving input
     - Final (inp, inn) (V)
     - q must
   * - vcm0p03_fall
     - 3.25, 0.05
     - inp
     - 0.01, 0.05
     - fall
   * - vcm0p03_rise
     - 0.05, 3.25
     - inn
     - 0.05, 0.01
     - rise
   * - vcm3p27_fall
     - 3.25, 0.05
     - inn
     - 3.25, 3.29
     - fall
   * - vcm3p27_rise
     - 0.05, 3.25
     - inp
     - 3.29, 3.25
     - rise

Each case is judged as a reversal of the decision bench (section
Testbenches). The post prints ``correct``, which is 1 only when all four
cases are correct, ``delay_ns``, the slowest of the four delays to the last
crossing of VDD/2, and the delay of each case as ``delay_CASE_ns``. When a
case is not correct, you find it named in the post's error output
(``post.log`` in the run folder of the corner), with its number of crossings
and the time at which q reached the new level. The post refuses a
missing or garbled output file, a missing column, a case whose vd does not
change sign and a run that ends less than 1 us after the reversal.

The figures below come from the run of commit 8ad4a1b (section Results).

.. list-table::
   :header-rows: 1

   * - Corner
     - Correct
     - vcm0p03_fall (ns)
     - vcm0p03_rise (ns)
     - vcm3p27_fall (ns)
     - vcm3p27_rise (ns)
     - Slowest, goal 150 (ns)
   * - tt
     - 4 of 4
     - 133.6
     - 125.0
     - 205.8
     - 123.0
     - 205.8
   * - tt_cold
     - 4 of 4
     - 131.1
     - 138.1
     - 176.9
     - 137.8
     - 176.9
   * - tt_hot
     - 4 of 4
     - 140.6
     - 114.6
     - 240.9
     - 117.2
     - 240.9
   * - ss_cold
     - 4 of 4
     - 138.4
     - 151.7
     - 189.3
     - 160.5
     - 189.3
   * - ss_hot
     - 4 of 4
     - 149.4
     - 126.6
     - 258.1
     - 130.2
     - 258.1
   * - ff_cold
     - 4 of 4
     - 120.5
     - 121.8
     - 160.7
     - 117.4
     - 160.7
   * - ff_hot
     - 4 of 4
     - 129.0
     - 101.5
     - 216.0
     - 103.7
     - 216.0

All 28 decisions are correct. In every case q crosses VDD/2 exactly once
and reaches the new level inside the 1 us window, so ``full_swing_reversal``
is met on the schematic at every corner. The 150 ns goal of the stretch row
``full_swing_delay`` is met at no corner. The slowest case is vcm3p27_fall at
every corner, in which inn rises to 3.29 V while inp stays at 3.25 V. It
takes 160.7 to 258.1 ns and is slowest at the hot corners. The other three
cases take 101.5 to 160.5 ns and pass 150 ns only at ss_cold, vcm0p03_rise
with 151.7 ns and vcm3p27_rise with 160.5 ns. The tt figure lies inside the
estimate of 145 to 235 ns at tt in the architecture (Current summer and bias
network), and none of the measures held in reserve above is applied.

Against the run of commit 2463b8d, vcm3p27_fall is up to 13.8 ns slower
(ss_cold) and unchanged at the hot corners. At ff_cold, the only corner
that met the goal in that run, it took 149.9 ns.

The resized mirror costs time here. In the runs before commit 8ad4a1b,
against the mirror at 1.45/10 um (commit 07ebf38), vcm0p03_fall,
vcm3p27_fall and vcm3p27_rise were 12 to 45 ns slower at every corner, while
vcm0p03_rise moved by only 1 to 2 ns. The sizing record puts 125 fF on md at
tt, against 65 fF with the earlier mirror.

A run of the bench alone on the design of commit 2463b8d, ``signoff sim
signoff/rrcomp_sky130.toml fullswing --corner
tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 2``, gave the
same delays. The deck took 2.8 to 3.8 s of ngspice per corner with two runs
at a time, and the seven corners took 17 s. It runs in CI at every corner, so
keep it cheap by its time step (2 ns) and its stop time (1.5 us after the
reversal), never by dropping a case or a corner.

Trip point of the starved inverter
----------------------------------

The notes below were written before the comparator was sized and set the
rule that the tool now follows for MD2.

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

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
   * - decision
     - ``benches/decision.sp``, post ``python3 -m illrail.post decision``
     - correct, delay_fall_ns, delay_rise_ns, false_edges,
       hold_excursion_pct
   * - recovery
     - ``benches/recovery.sp``, post ``python3 -m illrail.post recovery``
     - delay_vcm0p5_ns, delay_vcm1p65_ns, delay_vcm2p8_ns, spread_pct,
       min_headroom_mv, settled_headroom_mv, cascode_min_na,
       cascode_floor_share, kick_bias1_mv, kick_bias2_mv, kick_biasn_mv,
       kick_biasp_mv, kick_max_mv, estimate_vcm0p5_ns, estimate_vcm1p65_ns,
       estimate_vcm2p8_ns
   * - supply
     - ``benches/supply.sp``
     - iq_max_ua, iq_vd_negative_ua, iq_vd_positive_ua,
       iq_rails_negative_ua, iq_rails_positive_ua, iq_any_ua
   * - trip
     - ``benches/trip.sp``, post ``python3 -m illrail.post trip``
     - trip_v, md1_margin_mv, md2_margin_mv, md7_margin_mv, y_low_v,
       y_high_v, x_travel_mv
   * - clamp
     - command ``python3 -m illrail.clamp``
     - pm_positive_deg, pm_negative_deg, pm_deg, f_unity_positive_mhz,
       f_unity_negative_mhz, gain_positive_db, gain_negative_db
   * - fullswing
     - ``benches/fullswing.sp``, post ``python3 -m illrail.post fullswing``
     - correct, delay_ns, delay_vcm0p03_fall_ns, delay_vcm0p03_rise_ns,
       delay_vcm3p27_fall_ns, delay_vcm3p27_rise_ns
   * - offset
     - ``benches/offset.sp``, post ``python3 -m illrail.post offset``
     - vos_mv, vos_abs_mv, bracket_uv

A decision is correct only when, after each reversal, q crosses VDD/2
exactly once and reaches the new level (below 10% or above 90% of VDD)
within 1 us and keeps it to the next step. A waveform that ends less than
1 us after a reversal is refused. A recovery with no crossing reads as the
whole window, never as zero.

Planted fault
-------------

``tests/faults/follower_narrowed.patch`` draws MD3 and MD4 at 0.42 um. The
hand calculation beside it (``tests/faults/follower_narrowed.rst``) shows
that a narrower follower makes the recovery faster, because the gate it
removes from y outweighs the higher clamp levels, and the run on the
schematic of the first sizing (mirror 1.45/10 um) confirms it: the recovery
falls by 18 to 25% at every corner. It has not been rerun on the enlarged
mirror. The
two faults that the specification asks for, on the recovery rows at Vcm
0.5 V and 2.8 V, therefore escape and stay on the pending list. The higher
clamp level leaves MD2 below its Vdsat at six of the seven corners, and the
fault ``follower_narrowed_room`` on ``trip_md2_room`` catches it.

``tests/faults/signal_pair_unbalanced.patch`` draws MN1 of rrin at half the
width of the other n input devices, and the fault of that name must break
``offset_nominal``. The hand calculation beside it
(``tests/faults/signal_pair_unbalanced.rst``) expects about 18 mV of
systematic offset, and the schematic reads 18.8 to 25.9 mV at the seven
corners (see Offset). Its build remakes the design and the netlists but not
the layout, because the rrin layout script refuses a pair drawn from two
devices.

Corner crossings
----------------

You can run rrcomp at the corner crossings of ``signoff/crossings.toml``
(low supply, skewed processes and passives against transistors, listed in
the rrgm transconductor notes, section Corner crossings) with
``python3 benches/crossings.py --cells rrcomp``. It runs the decision,
clamp, trip and recovery benches through ``signoff sim`` on the schematic,
two ngspice runs at once, and prints a table for each bench with the rows
missed at each crossing. Each table's header gives the limits, read from the
locked limits and the project's rows. ss_cold at 3.3 V is run beside the
crossings as the reference. Every figure below comes from ``python3
benches/crossings.py --folder build/crossings_final``, run on 2026-12-25 on
the design of commit 2463b8d (mirror at 2.03/14 um), before the bias nets
were decoupled and the reference branches halved. It ran all three cells, and
the rrcomp benches took 104 s of it. The per-crossing tables after the next
paragraph come from that earlier run.

**Crossings on the decoupled design.** ``python3 benches/crossings.py --folder
build/crossings_decap`` was run again on 2026-12-25 on the design of commit
8ad4a1b (4 min 26 s with two ngspice runs at a time), and the supply bench
with ``signoff sim signoff/crossings.toml supply --schematic`` at the ten
crossings, its first run there. Every decision is correct at all 55 points.
Two binding rows are now missed at one crossing each, as the table shows. The
other misses are those of the earlier design, with the figures listed on the
``rrcomp:crossing:*`` rows of ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Recovery 0.5 / 1.65 / 2.8 V (ns)
     - Supply, worst state (uA)
     - Quiescent (uA)
   * - ss_cold (reference)
     - 114.2 / 126.1 / 142.5
     - 6.18
     - 4.70
   * - ss_cold_low_supply
     - 120.9 / 124.9 / 135.5
     - 6.09
     - 4.63
   * - ff_hot_low_supply
     - 98.3 / 85.4 / 95.7
     - 11.82
     - 10.16
   * - sf_cold
     - 109.5 / 113.4 / 127.8
     - 6.89
     - 5.24
   * - sf_hot
     - 112.2 / 97.8 / 111.5
     - 10.16
     - 8.25
   * - fs_cold
     - 99.3 / 117.1 / 132.4
     - 7.02
     - 5.32
   * - fs_hot
     - 100.5 / 99.5 / 116.5
     - 10.34
     - 7.73
   * - ff_cold_res_cap_high
     - 116.9 / 136.4 / **155.1**
     - 5.62
     - 4.29
   * - ff_hot_res_cap_high
     - 114.5 / 116.0 / 134.3
     - 8.26
     - 6.33
   * - ss_cold_res_cap_low
     - 91.8 / 93.6 / 105.1
     - 9.01
     - 6.80
   * - ss_hot_res_cap_low
     - 94.9 / 82.3 / 91.3
     - **13.34**
     - 11.07

At ff_cold_res_cap_high the recovery at Vcm 2.8 V takes 155.1 ns (147.2 ns on
the earlier design). The high resistor and the cold corner give the lowest
unit current, and MR3 and MR4, drawn narrower for the tails' gate voltage at
ff_hot, copy 3.6% less there than at ff_hot by the width sweep. Two copies at
the tails' full width, stacked with each in its own n-well and its body at
its source, keep their Vsg offset from the tail within a spread of 2.1 mV over
tt, ss and ff at -20, 27 and 85 C (one ngspice operating point each), against
8.1 mV for the narrow copy. They are the next measure, and the tool cannot
model them yet because its tables end at a channel of 20 um. At
ss_hot_res_cap_low the low resistor raises the reference current above its
ff_hot value, and the comparator draws 13.34 uA with (inp, inn) at (0.05,
3.25) V against 12 uA. Neither crossing is a corner of the locked table.

The benches were chosen by their time at tt on the first sizing, with the
mirror at 1.45/10 um, one ``signoff sim ... --corner tt --schematic -j 2``
run each. These times were not taken again on the resized design.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time at tt (s)
   * - clamp
     - 1.5
   * - decision, one Vcm
     - 2.4
   * - trip
     - 3.1
   * - fullswing
     - 3.9
   * - recovery
     - 5.2
   * - offset, 30 mismatch samples and three nominal levels
     - 27.3
   * - supply
     - 54.2

The clamp bench is the shortest, but it reads the loop gain of the two
clamped states and shows no decision. The decision bench therefore runs
beside it at Vcm 0.05, 0.5, 1.65 and 2.8 V and at 0.05 V below the supply
(3.25 V at 3.3 V and 2.95 V at 3.0 V), so that the inputs never go past the
supply. The decision deck runs the transient of the recovery rows, so its
slower delay at 0.5, 1.65 and 2.8 V is judged against the recovery rows
(150 ns). At ss_cold it gave the recovery bench's 121.9 and 137.9 ns at
Vcm 1.65 and 2.8 V.

The trip and recovery posts read the device tables at the run's corner, so
you must sweep the crossings first with ``illrail tables --kit sky130
--corners signoff/crossings.toml --jobs 2``. It writes ``n_CORNER.json`` and
``p_CORNER.json`` of the ten crossings into ``build/tables/sky130`` beside
the tables of the locked corners, which it leaves as they are, with the same
lengths, body biases, widths and drain voltage. The gate sweep runs from 0 V
to the corner's own supply, so it stops at 3.0 V at the two low-supply
crossings, and the table there is the 3.3 V table of the same process and
temperature cut at 3.0 V. No other setting of the sweep depends on the
supply, and the body biases (up to 2.5 V) and the drain voltage (1 V) lie
inside 3.0 V. The resistor tables are not swept at the crossings, because no
post reads them there. The sweep of the ten crossings took 119 s on
25 December 2026. The tables hold the devices alone and not the design, so
the run on the resized design read the same tables. The supply bench needs
no tables, but it was not run, because it takes 54 s per corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Correct decisions
     - Slower delay at Vcm 0.05 V (ns)
     - At 0.5 V (ns)
     - At 1.65 V (ns)
     - At 2.8 V (ns)
     - At VDD - 0.05 V (ns)
   * - ss_cold (reference)
     - 5 of 5
     - 105.4
     - 111.0
     - 121.9
     - 137.9
     - 135.7
   * - ss_cold_low_supply
     - 5 of 5
     - 111.3
     - 117.2
     - 120.4
     - 130.5
     - 129.0
   * - ff_hot_low_supply
     - 5 of 5
     - 98.7
     - 100.5
     - 88.5
     - 99.4
     - 98.7
   * - sf_cold
     - 5 of 5
     - 102.3
     - 106.7
     - 109.6
     - 123.7
     - 116.2
   * - sf_hot
     - 5 of 5
     - 112.8
     - 114.2
     - 100.5
     - 114.6
     - 117.3
   * - fs_cold
     - 5 of 5
     - 92.6
     - 97.2
     - 114.2
     - 129.2
     - 127.7
   * - fs_hot
     - 5 of 5
     - 101.0
     - 103.3
     - 103.1
     - 120.6
     - 117.8
   * - ff_cold_res_cap_high
     - 5 of 5
     - 106.3
     - 110.3
     - 129.5
     - 147.2
     - 144.9
   * - ff_hot_res_cap_high
     - 5 of 5
     - 113.9
     - 115.6
     - 117.4
     - 135.9
     - 132.6
   * - ss_cold_res_cap_low
     - 5 of 5
     - 87.3
     - 91.3
     - 93.4
     - 105.0
     - 103.5
   * - ss_hot_res_cap_low
     - 5 of 5
     - 96.5
     - 98.5
     - 84.5
     - 97.1
     - 95.1

The script prints the falling and rising delays separately. rrcomp decides
correctly at all 55 points, and the delays at 0.5, 1.65 and 2.8 V meet the
recovery rows at every crossing. The slowest is 147.2 ns at
ff_cold_res_cap_high and Vcm 2.8 V, 9.3 ns slower than ss_cold and only
2.8 ns inside the row. At Vcm 2.8 V each corner or crossing with res high is
29 to 32% slower than the one with res low at the same process and
temperature (the locked corners taken from the run of commit 2463b8d). The
likely cause is the reference resistor, whose high corner lowers the unit
current and with it the currents that slew the mirror and y.

The script also judges ``no_false_edge`` on the same runs (rerun on
2026-12-25 with ``python3 benches/crossings.py --cells rrcomp --folder
build/crossings_final2``, after the row was added). q pulses across VDD/2
after the step from -40 to -400 mV at Vcm 0.5 V at ff_hot_low_supply, sf_hot
and ss_hot_res_cap_low, and at Vcm 0.05 V at ff_hot_low_supply, as it does
at the hot locked corners. Every other figure of that rerun equals the first
run, apart from the trip point at ss_cold_low_supply (1.380 V).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin, +40 and -40 mV (degrees)
     - Unity gain, +40 and -40 mV (MHz)
     - Loop gain at 1 kHz, +40 and -40 mV (dB)
   * - ss_cold (reference)
     - 102.8, 90.4
     - 4.79, 15.63
     - 21.7, 25.4
   * - ss_cold_low_supply
     - no value, 117.3
     - no value, 36.90
     - -2.8, 29.1
   * - ff_hot_low_supply
     - 120.8, 108.0
     - 3.94, 20.32
     - 9.6, 29.4
   * - sf_cold
     - 117.0, 85.0
     - 3.40, 17.40
     - 12.9, 36.4
   * - sf_hot
     - 110.9, 85.6
     - 4.01, 15.22
     - 13.7, 33.2
   * - fs_cold
     - 84.8, 115.5
     - 15.37, 11.88
     - 39.8, 6.5
   * - fs_hot
     - 90.0, 106.2
     - 15.43, 13.17
     - 39.2, 10.7
   * - ff_cold_res_cap_high
     - 80.2, 84.8
     - 13.22, 16.14
     - 39.7, 27.7
   * - ff_hot_res_cap_high
     - 79.6, 84.1
     - 12.65, 14.48
     - 38.5, 26.2
   * - ss_cold_res_cap_low
     - 143.2, 105.0
     - 1.94, 20.89
     - 5.0, 27.4
   * - ss_hot_res_cap_low
     - 152.2, 120.0
     - 1.56, 38.21
     - 3.0, 27.2

The project row ``clamp_pm`` (45 degrees) has no value at
ss_cold_low_supply, so it counts as missed there. In the +40 mV state (q
high, y at its lower clamp level) the loop gain is 0.72 at 1 kHz and below
one over the whole sweep. The bench stops there because the loop has no
unity crossing, so the script ends with ``some runs failed``. The -40 mV
figures of that row were read afterwards from the same run's ``clamp.txt``
with the bench's own return-ratio and margin functions. A loop gain under
one cannot ring, but it holds x only loosely. The decisions at that
crossing are still correct.

The likely cause is the starving source MD7 leaving saturation at the lower
clamp level. An ngspice operating point of the clamp bench's netlist at Vcm
1.65 V and vd of +40 mV, run with the same corner header on 2026-12-25 on
the design with the mirror at 2.03/14 um and not kept in the project, reads
x at 1.468 V (1.684 V at ss_cold), because the trip point follows the
supply. y then sits at 0.132 V and ns at 0.128 V, so MD7 has 128 mV across
it against a Vdsat of 204 mV, and its
output conductance is 16 times that at ss_cold. The same operating point
reads MD7 70 mV under its Vdsat at ss_hot_res_cap_low and 14 mV under it at
ss_cold_res_cap_low, where the loop gain in that state falls to 3.0 and
5.0 dB. It also reads MD2 112 mV (fs_cold) and 94 mV (fs_hot) under its
Vdsat at the upper clamp level, so ``trip_md2_room`` is likely missed at the
fs crossings. These operating points use the model's own Vdsat, which at
ss_cold reads MD7 126 mV and MD2 59 mV above it, against the trip bench's
86 and 74 mV from the tables, so they are an indication and not a figure of
the trip rows.

The trip bench at the crossings gives the figures below, with the room of
each device as Vds less Vdsat from the tables of the crossing. The trip deck
forces x, so the resized mirror moves no state voltage by more than 0.02 mV
and no room by more than 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trip point (V)
     - MD1 room (mV)
     - MD2 room (mV)
     - MD7 room (mV)
     - y low, y high (V)
     - Rows missed
   * - ss_cold (reference)
     - 1.673
     - -253.9
     - 73.9
     - 86.1
     - 0.301, 2.788
     - trip_md1_room
   * - ss_cold_low_supply
     - 1.381
     - -264.3
     - 113.9
     - -95.8
     - 0.116, 2.456
     - trip_point, trip_md1_room, trip_md7_room
   * - ff_hot_low_supply
     - 1.369
     - -253.7
     - 137.3
     - -49.8
     - 0.316, 2.194
     - trip_point, trip_md1_room, trip_md7_room
   * - sf_cold
     - 1.637
     - -341.0
     - 291.0
     - 14.4
     - 0.233, 2.579
     - trip_md1_room
   * - sf_hot
     - 1.568
     - -367.9
     - 280.2
     - -5.3
     - 0.335, 2.369
     - trip_md1_room, trip_md7_room
   * - fs_cold
     - 1.786
     - -93.7
     - -100.8
     - 336.2
     - 0.581, 2.929
     - trip_md1_room, trip_md2_room
   * - fs_hot
     - 1.722
     - -68.5
     - -116.6
     - 275.0
     - 0.681, 2.728
     - trip_md1_room, trip_md2_room
   * - ff_cold_res_cap_high
     - 1.830
     - -202.6
     - 89.9
     - 402.3
     - 0.605, 2.834
     - trip_md1_room
   * - ff_hot_res_cap_high
     - 1.803
     - -182.9
     - 66.2
     - 432.2
     - 0.751, 2.668
     - trip_md1_room
   * - ss_cold_res_cap_low
     - 1.564
     - -273.9
     - 100.7
     - -44.5
     - 0.206, 2.676
     - trip_md1_room, trip_md7_room
   * - ss_hot_res_cap_low
     - 1.447
     - -287.0
     - 104.1
     - -113.5
     - 0.281, 2.411
     - trip_md1_room, trip_md7_room

``trip_md1_room`` is missed at every crossing, as at every locked corner,
because MD1 conducts as a closed switch at the lower clamp level (section
Transfer curve and clamp levels).

``trip_md2_room`` is missed at fs_cold and fs_hot, as the operating points
above suggested. At fs_cold x sits higher in the clamped states (1.75 V at
-40 mV, against 1.66 V at ss_cold), and the upper clamp level sits at 2.90
to 2.93 V (2.75 to 2.79 V at ss_cold). This leaves MD2 0.33 to 0.36 V below
its source ps, against a Vdsat of 0.42 to 0.43 V. At fs_hot MD2 has 0.52 to
0.57 V, but the hot table gives it a Vdsat of 0.62 to 0.63 V. Which device
sets the higher trip point at the fs crossings has not been looked into.

``trip_md7_room`` is missed at five crossings. At the low supply the trip
point falls by about as much as the supply (1.381 V against 1.673 V at
ss_cold), and the lower clamp level falls with it, so ns sits at 0.11 V at
ss_cold_low_supply against a Vdsat of MD7 of 0.21 V, and at 0.30 V at
ff_hot_low_supply against 0.35 V. This is the loss of saturation that the
clamp loop shows at ss_cold_low_supply, where the tables read MD7 96 mV
under its Vdsat (the operating point above read 76 mV). With res low the
reference resistor is smaller and the unit current larger, so biasn and the Vdsat of MD7 rise while the trip
point and ns fall. At ss_cold_res_cap_low biasn is 1.17 V, the Vdsat 0.25 V
and ns 0.20 V, against 1.13 V, 0.21 V and 0.30 V at ss_cold. At
ss_hot_res_cap_low the hot table adds to this (Vdsat 0.38 V, ns 0.27 V). At
sf_hot the hot Vdsat of MD7 (0.333 V) just exceeds ns (0.328 V at +400 mV).

``trip_point`` is missed at the two low-supply crossings, at 1.381 and
1.369 V against 1.4 V. The row's window of 1.4 to 1.9 V is set for the
3.3 V supply of the limits, and the trip point tracks the supply. The trip
deck ramped the forced x to a fixed 3.3 V in this run, above the 3.0 V supply
of these crossings. It now ramps to VDD, and the rerun reads 1.380 V at
ss_cold_low_supply and the same figures elsewhere.

The recovery bench gives the figures below. Its delays agree within 0.1 ns
with the decision bench's slower delays above, because the two run the same
transient.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Delay at Vcm 0.5, 1.65 and 2.8 V (ns)
     - Spread (%)
     - Least cascode headroom (mV)
     - Rows missed
   * - ss_cold (reference)
     - 111.0, 121.9, 137.9
     - 24.2
     - -577.7
     - min_headroom
   * - ss_cold_low_supply
     - 117.3, 120.4, 130.5
     - 11.3
     - -574.5
     - min_headroom
   * - ff_hot_low_supply
     - 100.5, 88.5, 99.5
     - 13.6
     - -184.9
     - min_headroom
   * - sf_cold
     - 106.7, 109.6, 123.7
     - 15.9
     - -642.5
     - min_headroom
   * - sf_hot
     - 114.2, 100.5, 114.6
     - 14.0
     - -347.7
     - min_headroom
   * - fs_cold
     - 97.2, 114.1, 129.2
     - 32.9
     - -451.1
     - min_headroom, recovery_spread (stretch)
   * - fs_hot
     - 103.4, 103.1, 120.6
     - 16.9
     - -232.3
     - min_headroom
   * - ff_cold_res_cap_high
     - 110.3, 129.5, 147.2
     - 33.5
     - -588.5
     - min_headroom, recovery_spread (stretch)
   * - ff_hot_res_cap_high
     - 115.6, 117.4, 136.0
     - 17.6
     - -360.6
     - min_headroom
   * - ss_cold_res_cap_low
     - 91.4, 93.4, 105.0
     - 14.9
     - -491.6
     - min_headroom
   * - ss_hot_res_cap_low
     - 98.5, 84.5, 97.1
     - 16.6
     - -167.8
     - min_headroom

The three recovery rows (150 ns) are met at every crossing, the slowest
being 147.2 ns at ff_cold_res_cap_high and Vcm 2.8 V. ``min_headroom`` is
missed at every crossing, as at every locked corner, for the short dips
after each input step and during each reversal that section Results
describes. The stretch row ``recovery_spread`` (25%) is exceeded at fs_cold
(32.9%) and ff_cold_res_cap_high (33.5%), and at both the delay is slowest
at Vcm 2.8 V and fastest at 0.5 V. ss_cold meets it with 24.2%.

Offset
------

The offset is the vd at Vcm 1.65 V at which q crosses VDD/2. The offset
testbench (``benches/offset.sp``, post ``python3 -m illrail.post offset``)
finds it by bisection on DC operating points. It starts from vd of -100 and
+100 mV, halves the bracket 16 times to 3.05 uV, and writes every trial to
``offset.txt``. The post takes the midpoint of the last bracket, so the
figure has no ramp-rate error and a resolution of 1.5 uV. It refuses a
search whose range holds no crossing, an output that does not rise once with
vd, and a last bracket wider than 10 uV. The source is changed with
``alter``, so one run keeps its mismatch sample through the whole search.

The method was checked on mismatch sample 1 of the 60-sample run below.
Twenty-six halvings read 3.4388 mV against the testbench's 3.4378 mV. Slow
ramps of vd up and then down through that offset, replayed from the same run
with the same seed and simulator settings
(``PYTHONPATH=. python3 benches/review/offset_ramp.py RUN``), gave these
crossings:

.. list-table::
   :header-rows: 1

   * - Ramp (mV/us)
     - Up (mV)
     - Down (mV)
     - Mean less bisection (mV)
     - Half the difference (mV)
   * - 0.1
     - 3.6896
     - 3.1681
     - -0.0089
     - 0.2608
   * - 0.02
     - 3.5448
     - 3.3226
     - -0.0041
     - 0.1111

The mean of the two ramp crossings agrees with the bisection within 9 uV.
Half the difference is the lag that a ramp search in one direction would
carry, and it is larger than 0.1 mV even at 0.02 mV/us, which is why the
testbench bisects instead.

Sigma and systematic offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked row ``offset_sigma`` takes the sample sigma of 30 fixed-seed
mismatch samples at tt. Because the row draws its samples afresh whenever the
netlist changes, the design is held to a sample sigma of 2.2 mV or less over
60 samples, run outside CI. The figures at the two levels of the lead-off
references are run outside CI too, with 30 samples each.

.. list-table::
   :header-rows: 1

   * - Vcm (V)
     - Samples
     - Sigma (mV)
     - Mean (mV)
     - Run
   * - 1.65
     - 30 (the locked row)
     - 2.276
     - -0.004
     - the run of commit 8ad4a1b (section Results)
   * - 1.65
     - 60
     - 2.249
     - 0.165
     - commit 2463b8d, ``signoff sim signoff/rrcomp_sky130.toml offset --corner tt --schematic --samples 60``
   * - 1.65
     - 60
     - 2.251
     - 0.165
     - commit 8ad4a1b, the same command
   * - 0.25
     - 30
     - 2.552
     - 0.275
     - ``signoff sim signoff/rrcomp_sky130.toml offset --corner tt --schematic --samples 30 --at vcm=0.25,3.05``
   * - 3.05
     - 30
     - 1.581
     - -0.086
     - the same run

All runs are on the schematic, on 2026-12-25, with the mirror at 2.03/14 um.
The run at 0.25 and 3.05 V was made on the design of commit 2463b8d, before
the bias nets were decoupled, and has not been run again. The 60-sample run
was made on both designs, with the same seeds. ``tests/cases/offset/sigma_sim.toml`` keeps the figures of
commit 2463b8d for the budget test. The 60-sample sigma of 2.249 mV meets the 3 mV limit, and the 95%
upper bound that it puts on the true sigma is 2.74 mV (chi-square, two-sided, 59 degrees of freedom), but it misses the
plan's 2.2 mV by 0.05 mV (see the attempts below). On the decoupled design
the 60 samples give 2.251 mV. At Vcm 0.25 V only the p
pairs conduct, and the sigma there is the largest. At 3.05 V the n pairs
carry the signal, and the sigma is the smallest.

Without mismatch the offset is 10.7 to 16.8 uV at every corner and all three
levels in the run of commit 8ad4a1b, against 1 mV for the project row
``offset_nominal`` at 1.65 V and the stretch row ``offset_nominal_rails`` at
0.25 and 3.05 V. It is the small difference between the drain voltages of
the mirror's two sides seen through the cascodes. The largest figure,
16.8 uV, is at ff_hot at all three levels. Each figure below is the midpoint of
the testbench's last bracket of 3.05 uV.

.. list-table::
   :header-rows: 1

   * - Vcm (V)
     - tt (uV)
     - tt_cold (uV)
     - tt_hot (uV)
     - ss_cold (uV)
     - ss_hot (uV)
     - ff_cold (uV)
     - ff_hot (uV)
   * - 0.25
     - 13.7
     - 13.7
     - 13.7
     - 13.7
     - 10.7
     - 13.7
     - 16.8
   * - 1.65
     - 10.7
     - 13.7
     - 13.7
     - 10.7
     - 10.7
     - 13.7
     - 16.8
   * - 3.05
     - 13.7
     - 13.7
     - 13.7
     - 10.7
     - 13.7
     - 13.7
     - 16.8

Mirror attempts
~~~~~~~~~~~~~~~

The first sizing, with the mirror at 1.45/10 um, read 2.583 mV over the 60
samples. The mirror is the largest term of the budget, and it is also the
gate that must slew after every reversal, so each step of its area was
judged by the recovery rows at ss_cold. The tool draws the mirror at its
gm/ID target at the table length that comes nearest the area target, so the
area moves in the steps below. Each attempt was sized with ``illrail size``
and its stored trims in a copy of the project and run on the schematic with
``signoff sim`` (offset at tt with 60 samples, recovery at every corner).

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma over 60 samples (mV)
     - Recovery at ss_cold, Vcm 2.8 V (ns)
     - Verdict
   * - none, mirror 1.45/10 um (14.5 um2)
     - 2.583
     - 118.6
     - first sizing
   * - mirror 2.03/14 um (28.4 um2)
     - 2.249
     - 137.9
     - taken
   * - mirror 2.32/16 um (37.1 um2)
     - 2.155
     - 147.5
     - not taken, 2.5 ns left for extraction
   * - mirror 2.61/18 um (47.0 um2)
     - 2.087
     - 157.6
     - recovery row missed
   * - mirror at gm/ID 3.5 and 28 um2
     -
     -
     - no Bias2 level keeps 30 mV of room at every corner (best -24 mV)
   * - input pairs at twice the area, mirror 1.45/10 um
     - 2.375
     - 138.1
     - a worse trade than the mirror
   * - input pairs at twice the area, mirror 1.74/12 um
     - 2.159
     - 152.9
     - recovery row missed

The larger input pairs load fp1, fp2, fn1 and fn2 with their drains and
slow the recovery as much as the mirror does, for less offset. The taken
mirror was then refined again (``illrail refine``), which left MB1 and MB4
untrimmed. With the plain summer, 2.2 mV over 60 samples and 150 ns at
ss_cold cannot both be met with margin, and the pending list keeps the
figure. The extracted netlist of rrcomp will settle it, because it adds to
both the recovery and the draw of the offset samples.

Systematic faults
~~~~~~~~~~~~~~~~~

The offset rows were run on two survivors of an earlier random fault draw on
rrin, with the netlist of rrin edited in a copy of the project
(``signoff sim signoff/rrcomp_sky130.toml offset`` at all seven corners
without mismatch, and at tt with the locked row's 30 samples, on
2026-12-25, on the design of commit 2463b8d with the mirror at 2.03/14 um).

.. list-table::
   :header-rows: 1

   * - Fault
     - Systematic offset at 1.65 V (mV)
     - Sigma over 30 samples at tt (mV)
     - Caught
   * - MN1 at half width
     - 18.8 (ff_cold) to 25.9 (ss_hot)
     - 2.41
     - by ``offset_nominal`` at every corner
   * - MN4 at twice the width
     - 0.011 to 0.017
     - 2.29
     - no

MN4 at twice its width cannot move the offset. At vd of 0, MN1 and MN2 have
the same gate voltage and share ns1, so they carry equal currents whatever
MN3 and MN4 do, and the fault only moves gm (16.0% variation at ss_cold,
under the 20% row). It stays a listed miss.

Offset budget
~~~~~~~~~~~~~

You can work out the offset sigma at Vcm 1.65 V from the kit's matching
constants, the devices in ``designs/sky130/rrcomp.json`` and the
typical-corner device tables. ``python3 -m illrail.offset_budget`` prints it
group by group, and ``tests/test_offset_budget.py`` compares the total with
the 60-sample sigma above.

**Kit.** The sign-off command draws its mismatch samples from the section
"Typical corner with mismatch (tt_mm)" of the SkyWater sky130 model library.
For the thick-oxide devices that section varies the threshold only. Every
instance of the device subcircuit adds a Gaussian term to delvto whose sigma
is the matching constant over sqrt(W L mult), with W and L in um. The
mobility and oxide terms of these subcircuits are commented out, so the
current factor does not vary. The tool reads the constants from the library
under ``$PDK_ROOT`` and refuses a section that varies any other parameter.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit constant, one device (mV um)
     - Kit's note on it
     - A_VT of a pair (mV um)
     - A_beta of a pair (% um)
   * - nfet_g5v0d10v5
     - 8.2
     - data 11.6/sqrt(2)
     - 11.6
     - 0
   * - pfet_g5v0d10v5
     - 12
     - estimated, was zero
     - 17.0
     - 0

Note that the kit's constant is the sigma of one device, and the difference
of two devices is sqrt(2) times larger. The sizing of rrin now takes the
pair coefficients (11.6 and 17.0 mV um in ``illrail/kit.py``) with a pair
target of 1.84 mV, which draws the same input devices as the first sizing
did with the per-device constants and a target of 1.3 mV. The n pair's
threshold sigma is 1.77 mV.

**Operating point.** At vd of 0 the current into x is

    (I_MSP2 - I_MSP1) + (I_MN1 - I_MN2) + (I_MP2 - I_MP1) - e (2I + d)

where e is the ratio error of the mirror MSN1, MSN2. A threshold error of a
device with transconductance gm_i is referred to the input as dVt gm_i / Gm,
with Gm = gm(MN1) + gm(MP1), because only the two signal pairs drive the
summer at 1.65 V (the diversion pairs conduct there too, but their shared
drains cancel). The unit current I (0.507 uA) and the floor d (0.229 uA) are the
tt figures of the design file of commit 2463b8d, on which the table below was
taken. On the design of commit 8ad4a1b, ``python3 -m illrail.offset_budget``
prints I of 0.499 uA, d of 0.224 uA, Gm of 8.98 uS and a total of 1.92 mV,
again dominated by the mirror (1.29 mV). The signal devices carry I/2, the folding sources
and the mirror 2I + d, and the cascodes 1.5I + d. Every gm comes from the
tables, with the input devices at the body bias of their own source, and Gm
is 9.10 uS.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W/L (um)
     - Current (uA)
     - gm (uS)
     - Threshold sigma of the pair (mV)
     - Input-referred sigma (mV)
   * - n signal pair
     - MN1, MN2
     - 7.12/6
     - 0.254
     - 4.61
     - 1.77
     - 0.90
   * - p signal pair
     - MP1, MP2
     - 20.26/6
     - 0.254
     - 4.50
     - 1.54
     - 0.76
   * - Folding sources
     - MSP1, MSP2
     - 14.96/20
     - 1.243
     - 7.33
     - 0.98
     - 0.79
   * - Mirror
     - MSN1, MSN2
     - 2.03/14
     - 1.243
     - 5.37
     - 2.18
     - 1.28
   * - p cascodes
     - MCP1, MCP2
     - 6.85/1
     - 0.989
     - node 0.024
     - 6.48
     - 0.017
   * - n cascodes
     - MCN1, MCN2
     - 5.33/1
     - 0.989
     - node 0.022
     - 5.02
     - 0.012
   * - Comparator
     - MD1, MD2, MD7
     - 
     - 0.761
     - 
     - 15.2 on x
     - 0.0004
   * - Diversion and auxiliary pairs
     - MN3 to MN6, MP3 to MP6
     - 7.12/6, 20.26/6
     - 
     - 
     - 
     - 0
   * - Total
     - 
     - 
     - 
     - 
     - 
     - 1.91

The mirror still dominates, with 45% of the variance, because its devices
are the smallest in the summer and carry its full current of 2I + d. The
budget is 0.85 times the 60-sample sigma of 2.249 mV.

A cascode's threshold error moves its source, the folding node, by about the
same voltage, because the cascode's own gm (17 to 19 uS) is far above the
conductance of that node. The current then changes only through that
conductance (the gds of MSP1 and MN1, or of MSN1 and MP1, the "node"
figures in the table), which is 0.3% of Gm or less.

The trip point of the starved inverter on x has a sigma of 15.2 mV,
counting the thresholds of MD1 and MD2 at full weight and the current error
of MD7 through the gm/ID of MD2. It is divided by the DC gain from vd to x,
Gm times the output resistance of the cascodes, which the tables put at
4.0e4 without the body effect of the cascodes. The output inverter adds
less again, because its threshold error is also divided by the gain from x
to y.

The diversion pairs cancel to first order. MN3 and MN4 share their drain,
and at vd of 0 MN1 and MN2 have the same gate voltage and share ns1, so an
error in MN3 or MN4 moves both signal currents alike. The auxiliary pairs
are off in the middle of the range.

**Checks on the first sizing.** Two checks were run on 2026-12-25 on the
design before the mirror change (mirror 1.45/10 um, budget 2.26 mV), outside
the project. An ngspice operating point of the netlists at tt read gm of
4.63 uS (MN1), 4.37 uS (MP1), 7.76 uS (MSP1) and 5.25 uS (MSN1), a gain from
vd to x of 3.44e4, and 6.4 nA in each of MN5 and MN6, so the auxiliary pairs
add about 0.02 mV, which the budget leaves out. A least-squares fit of the
offsets of 30 mismatch samples (tt_mm section, seeds 1001 to 1030) on the
differences of delvto within each pair gave the sensitivities below, with a
residual of 0.028 mV rms.

.. list-table::
   :header-rows: 1

   * - Pair
     - Budget, gm/Gm
     - Fit (mV per mV)
   * - MN1, MN2
     - 0.506
     - 0.526
   * - MP1, MP2
     - 0.494
     - 0.488
   * - MSP1, MSP2
     - 0.806
     - 0.900
   * - MSN1, MSN2
     - 0.577
     - 0.585
   * - cascodes, diversion and auxiliary pairs
     - 0.003 or less, 0
     - 0.007 or less

The budget reads low mostly through the folding sources, whose fitted
sensitivity is 12% above gm/Gm. The test accepts a budget of 0.75 to 1.33
times the simulated sigma, which refuses a factor of 2, and also the sqrt(2)
of a per-device constant taken for a pair coefficient.

Random fault draw
-----------------

A seeded random draw at review (seeds 2512202601 and 2512202602) picked 11
faults, each one device's width or length doubled or halved, and every rrgm
and rrcomp bench was run on them at tt on the schematic. Three faults were caught.
The eight survivors were then run through every row at tt, the offset,
full-swing and false-edge rows included. The output inverter appears twice,
as the separate faults MD5_double_length and MD6_double_width. A row catches
a fault when it is met on the clean design and not met with the fault.

You run the draw with::

    python3 benches/review/survivors.py

The script copies the working tree once (benches, cells, designs, illrail,
signoff and tests/faults, with build/tables and build/gds linked), so that
the clean design and every fault run on the same files while others edit the
checkout. For each design it copies that snapshot to a temporary folder,
scales the one parameter on the instance line in cells/sky130 (it stops if
the instance or the parameter is not found exactly once), and runs each of
the 12 benches with ``signoff sim signoff/rrcomp_sky130.toml BENCH --corner
tt --schematic -j 2`` from the copy's root. It reads the row lines that
signoff prints, and it stops with a non-zero exit and keeps the copy when a
bench gives no value for one of its rows. The figures, the logs and
``table.md`` go to ``build/survivors``. ``--faults``, ``--benches`` and
``--corner`` select part of the draw, and ``--table`` prints the stored
figures again. The table is refused when the stored figures come from
different snapshots or corners. A design takes 3.0 to 3.2 min with two
ngspice runs at a time, and the whole draw 28 min.

The figures below come from ``python3 benches/review/survivors.py``, run on
25 December 2026 on a working tree whose cells and designs are those of
commit 7df1a5f (the rrgm mirror at 2.03/14 um), which are also those of
commit 2463b8d. The same script was run again on 2026-12-25 on the design
of commit 8ad4a1b (27 min 40 s with two ngspice runs at a time).
All eight are still misses at tt, and the ``rrcomp:miss:*`` rows of
``signoff/pending`` give their closest figures on that design. The nearest
catches there are MD2 at half length (trip_point 1.898 V against 1.9 V) and
MCP1 at twice the length (bias_kick 17.85 mV against 20 mV). The table below
is that of the earlier design.

.. list-table::
   :header-rows: 1

   * - Fault
     - Edit
     - Verdict at tt
     - Closest row
     - Figure (clean)
     - Margin left
   * - MF1_double_width
     - XMF1 w 0.55 to 1.1 um
     - miss
     - psrr_10k
     - 95.1 dB (98.7 dB)
     - 92.6%
   * - MB10_half_length
     - XMB10 l 4 to 2 um
     - miss
     - gm_variation
     - 5.29% (5.28%)
     - 99.9%
   * - MSU2_double_width
     - XMSU2 w 0.42 to 0.84 um
     - miss
     - startup_mismatch
     - 0.0032% (0.0027%)
     - 100.0%
   * - MCP1_double_length
     - XMCP1 l 1 to 2 um
     - miss
     - psrr_10k
     - 85.2 dB (98.7 dB)
     - 72.3%
   * - MCN2_half_length
     - XMCN2 l 1 to 0.5 um
     - miss
     - offset_nominal
     - 0.429 mV (0.011 mV)
     - 57.7%
   * - MD2_half_length
     - XMD2 l 3.7 to 1.85 um
     - miss
     - trip_point
     - 1.897 V (1.680 V)
     - 1.3%
   * - MD5_double_length
     - XMD5 l 2 to 4 um
     - miss
     - recovery_vcm2p8
     - 128.9 ns (120.1 ns)
     - 70.6%
   * - MD6_double_width
     - XMD6 w 0.42 to 0.84 um
     - miss
     - recovery_vcm2p8
     - 134.4 ns (120.1 ns)
     - 52.1%

No row catches any of the eight at tt. The margin left is the distance of
the fault's figure from its limit as a fraction of the clean design's
distance, over the binding and project rows that the clean design meets.
The rows with a 0/1 figure (decision, no_false_edge, full_swing_reversal)
have no margin, and every fault keeps them met. The rows that are
not met on the clean design at tt (min_headroom at -451.4 mV, trip_md1_room
at -242.5 mV, and the stretch row full_swing_delay at 197.7 ns) cannot catch
a fault. The stretch row recovery_spread goes from 16.7% to 28.5% (MD2),
25.1% (MD5) and 29.6% (MD6), but a stretch row gates nothing.

The rows that move are listed below. Every other row (gm_variation,
reference_current, psrr_10k_mismatch, startup_mismatch, offset_sigma and the
0/1 rows) moves by less than 1.5% of its limit for every fault.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - clean
     - MF1
     - MB10
     - MSU2
     - MCP1
     - MCN2
     - MD2
     - MD5
     - MD6
   * - gm_prediction (15%)
     - 0.95
     - 0.92
     - 0.96
     - 0.95
     - 0.93
     - 1.05
     - 0.95
     - 0.95
     - 0.95
   * - slew_prediction (15%)
     - 1.49
     - 1.49
     - 1.49
     - 1.49
     - 1.61
     - 1.76
     - 1.49
     - 1.49
     - 1.49
   * - psrr_10k (50 dB)
     - 98.7
     - 95.1
     - 100.7
     - 98.7
     - 85.2
     - 94.2
     - 98.7
     - 98.7
     - 98.7
   * - startup (5%)
     - 0.0015
     - 0.0035
     - 0.0014
     - 0.0016
     - 0.0018
     - 0.0003
     - 0.0015
     - 0.0015
     - 0.0015
   * - recovery_vcm0p5 (150 ns)
     - 102.9
     - 102.8
     - 102.8
     - 102.9
     - 103.1
     - 102.4
     - 94.5
     - 103.0
     - 103.7
   * - recovery_vcm1p65 (150 ns)
     - 105.3
     - 105.7
     - 105.2
     - 105.3
     - 106.1
     - 105.7
     - 106.7
     - 114.0
     - 119.8
   * - recovery_vcm2p8 (150 ns)
     - 120.1
     - 120.3
     - 120.1
     - 120.1
     - 121.1
     - 120.4
     - 121.4
     - 128.9
     - 134.4
   * - quiescent (12 uA)
     - 6.889
     - 7.001
     - 6.886
     - 6.889
     - 6.887
     - 6.898
     - 6.891
     - 6.889
     - 6.889
   * - supply_any_state (12 uA)
     - 9.013
     - 9.125
     - 9.010
     - 9.013
     - 9.010
     - 9.022
     - 9.014
     - 9.013
     - 9.013
   * - trip_point (1.4 to 1.9 V)
     - 1.680
     - 1.680
     - 1.680
     - 1.680
     - 1.680
     - 1.680
     - 1.897
     - 1.680
     - 1.680
   * - trip_md2_room (0 mV)
     - 84.0
     - 84.0
     - 84.0
     - 84.0
     - 84.0
     - 83.8
     - 10.5
     - 84.0
     - 84.0
   * - trip_md7_room (0 mV)
     - 161.6
     - 161.6
     - 161.6
     - 161.6
     - 161.5
     - 161.7
     - 415.0
     - 161.6
     - 161.6
   * - clamp_pm (45 degrees)
     - 87.7
     - 87.8
     - 87.7
     - 87.7
     - 87.7
     - 87.2
     - 82.4
     - 88.0
     - 90.0
   * - offset_nominal (1 mV)
     - 0.011
     - 0.014
     - 0.011
     - 0.011
     - 0.136
     - 0.429
     - 0.020
     - 0.011
     - 0.011
   * - offset_nominal_rails, stretch (1 mV)
     - 0.014
     - 0.017
     - 0.014
     - 0.014
     - 0.169
     - 0.816
     - 0.020
     - 0.014
     - 0.014

The offset bench finds the crossing by bisection to 3.05 uV, so figures of
0.011 to 0.017 mV lie within two steps of each other, and a change of that
size is not a shift of the design.

``benches/review/survivor_points.py`` reads the operating points of the clean
design and of the five rrgm survivors at tt, with the comparator at Vcm 1.65,
0.25 and 3.05 V and vd of +40 and -40 mV and with the inputs at opposite
rails. The analysis below uses its figures, run on the same day and cells.

**Bias1 stack (MF1, MB10).** Bias1 sets the gates of the p cascodes MCP1 and
MCP2. With MF1 at twice the width the branch carries 0.24 uA instead of
0.13 uA, Bias1 falls from 0.925 to 0.802 V, and fp1 and fp2 follow it by
about 100 mV. The cascodes lose 100 mV of Vds over Vdsat and the folding
sources MSP1 and MSP2 gain as much. The least margin of a p cascode that
carries current falls from 466 to 365 mV (MCP2 with the inputs at opposite
rails), so every device stays saturated, and the supply rises by the extra
0.11 uA of the branch. MB10 at half length raises Bias1 by 86 mV, which moves
the same margins the other way (MSP1 and MSP2 keep at least 693 mV). gm,
slew and recovery therefore do not change. When the draw was run, the only
row on the cascode headroom, min_headroom, read the dips of the recovery
transient and was not met on the clean design, so it could not tell a static
shift of 100 mV. The function of the circuit is unchanged at tt. The project
row settled_headroom now reads the static margin of the cascodes in the
clamped states of the recovery bench, but the draw has not been run through
it.

**Start-up branch (MSU2).** Once the reference runs, bias2 sits 0.11 V below
biasp, so MSU2 is off, su stays at 0 V and MSU1 carries no current. MSU2
acts only during the supply ramp, while bias2 is still low, and a wider MSU2
only pulls su up harder there. On the 1 us ramp the reference settles 3.98
us after the end of the ramp, against 3.99 us on the clean design. The
start-up rows can see the branch only when the reference has not started 20
us after the ramp or when the branch keeps conducting afterwards, and a
wider MSU2 does neither. The function is unchanged.

**Cascodes (MCP1, MCN2).** A longer MCP1 needs a larger Vsg, which raises
fp1 by about 60 mV and takes that from the Vds of MSP1 alone. A shorter MCN2
needs a smaller Vgs, which raises fn2 by about 123 mV and adds it to the Vds
of MSN2 alone. Through the output conductance of the folding source or the
mirror, the two sides of the summer no longer balance, which gives a
systematic offset of -0.136 mV (MCP1) and 0.429 mV (MCN2) at Vcm 1.65 V and
0.816 mV for MCN2 at Vcm 0.25 V on the stretch row. The same imbalance lowers
psrr_10k at Vcm 2.8 V to 85.2 dB for MCP1. offset_nominal is the only row
that sees these faults. offset_sigma cannot, because a systematic offset
moves the mean of the mismatch samples and not their spread. Every decision
stays correct.

**MD2 at half length.** The trip point rises to 1.897 V, 3 mV inside the
1.9 V limit, and the room of MD2 falls from 84.0 to 10.5 mV. At tt the fault
is a miss by 3 mV.

**Output inverter (MD5, MD6).** MD5 at twice the length and MD6 at twice the
width both halve the ratio of pull-up to pull-down strength, so the inverter
switches at a lower y, and both add gate area on y (0.84 um2 for MD5, 2.39
um2 for MD6). The offset, the clamp levels and the trip point (within 0.5
mV) do not move. The recovery at Vcm 1.65 and 2.8 V grows by 8.7 to 14.5 ns,
more for MD6 with its larger gate, and at Vcm 0.5 V by under 1 ns. Every
decision stays correct, so the faults slow the comparator without changing
its function.

The tt draw is not the corner table. The clean design and the three
comparator faults were also run on the trip and recovery benches at all
seven corners with ``python3 benches/review/survivors.py --faults
clean,MD2_half_length,MD5_double_length,MD6_double_width --benches
trip,recovery --corner tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot
--results build/survivors/corners`` on the same day and cells. There
trip_point catches MD2 (1.944 V at ff_hot, three corners above 1.9 V) and so
does trip_md2_room (-25.9 mV at ss_hot, two corners below zero), and
recovery_vcm2p8 catches MD6 at ss_cold (157.9 ns against 137.9 ns clean).
MD5 stays inside at 147.5 ns at ss_cold. At tt all eight are listed misses
of the draw, a score and not a gate.
