Design review
=============

rrcomp is an asynchronous rail-to-rail comparator for 3.3 V on the SKY130
thick-oxide devices. It is the constant-gm, constant-slew transconductor rrgm
followed by the feedback current comparator of "A High Bandwidth Constant gm
and Slew-Rate Rail-to-Rail CMOS Input Circuit and its Application to Analog
Cells for Low Voltage VLSI Systems" (Redman-White, Sections IV and VI). Before any
design work the architecture went through a review against the customer's
requirements alone, in which concrete failing cases were worked through it,
and it was changed for every fault that a case could show. The first table holds those
fourteen findings. A second review raised two cases on the summer of rrgm and
the feedback current comparator of rrcomp. Both were checked on the schematic
with the decks in ``benches/review/``, whose headers give the command that
runs them, at tt and 27 C unless another corner is named. The architecture
was changed for both, and a review of the changed plan found four more cases.
The first and last tables are numbered as in the design review of the
architecture, where the two cases of the second review are findings 15 and 16.

A test that exists is named by its file and a row by its key. A row that
is not met, and a test or run that is not built yet, is also on the sign-off
pending list. rrin, rrgm and rrcomp are built on the schematic, and rrin
alone is laid out. Figures of rrcomp quoted below come from ``signoff sim
signoff/rrcomp_sky130.toml rrin gm slew reference psrr startup decision
recovery supply trip clamp offset fullswing --schematic -j 6``, run on
2026-12-25 on the schematic of commit 8ad4a1b (bias nets decoupled, the two
reference branches of rrgm at I/2, mirror at 2.03/14 um), here called the run
of commit 8ad4a1b, unless they are named as figures of an earlier design.
Figures of commit 2463b8d come from ``signoff run
signoff/rrcomp_sky130.toml`` on that design, run on the same day.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix in the architecture
     - Test or run
   * - 1
     - Folding sources of exactly 2I let a 400 mV overdrive take all of one
       folding node's current, so a p cascode and the mirror behind it stop
       (seen at Vcm 2.8 V). The restart from zero costs 40 to 190 ns, and 160
       to 290 ns at ss_cold, against the 150 ns limit.
     - High
     - Each folding source carries 2I + d, with d about I/4.
     - ``rrcomp_sky130:spec:recovery_vcm2p8`` (met, 142.5 ns at ss_cold).
       ``rrcomp_sky130:spec:min_headroom`` is not met: the cascodes leave
       saturation after the input steps and while x overshoots during a
       reversal, down to -566.5 mV at ss_cold.
       ``rrcomp_sky130:spec:cascode_current`` is not met either, because
       MCP2 conducts backwards for several nanoseconds after the step from
       -40 to -400 mV (finding 24)
   * - 2
     - The clamp loop (x, MD1 and MD2, y, MD3 or MD4) rings, so q crosses
       VDD/2 three to seven times after a reversal. A delay taken at the first
       crossing then looks fast while q is still wrong.
     - High
     - A project row requires a phase margin of 45 degrees or more in both
       clamped states at every corner. The delay is taken at the last
       crossing, and a correct decision needs exactly one transition of q.
     - ``rrcomp_sky130:spec:clamp_pm`` (met, least 85.0 degrees at
       ff_cold), ``rrcomp_sky130:spec:decision`` (91 of 91 correct),
       ``tests/test_rrcomp_benches.py`` (ringing fixture read as a wrong
       decision at its last crossing), the three recovery rows
   * - 3
     - A long, narrow inverter that crosses at 0.5I needs about 45 um of
       channel at 0.3 uA. It loads x with 100 to 220 fF and stretches the
       recovery to 220 to 340 ns.
     - High
     - MD1 and MD2 stay short and are starved by MD7 and MD8 at I_s, 1 to 2
       times the unit current, mirrored from the reference. Channels of 5 to
       7 um at 1.7 to 2.7 uA are the fallback if the budget allows.
     - ``rrcomp_sky130:spec:recovery_vcm0p5``,
       ``rrcomp_sky130:spec:recovery_vcm1p65`` and
       ``rrcomp_sky130:spec:recovery_vcm2p8`` at every corner (met, worst
       114.6, 126.1 and 142.5 ns), ``rrcomp_sky130:spec:quiescent`` at
       ff_hot with I_s included (met, 9.50 uA)
   * - 4
     - The quiescent ledger left out four branches. The reference rises by
       30 to 60% at ff_hot, the bias network at Table I current densities
       costs about 4I, MD3 carries 0.3 to 0.5 uA of clamp current at vd of
       -40 mV, and MD5 and MD6 leak about 1.1 uA at ff_hot. The total reaches
       11 to 13 uA against 12 uA.
     - High
     - The unit current is about 0.5 uA at tt and every bias branch scales
       with it. The reference uses res_high_po, MD5 and MD6 get channels of
       2 um or more, and the ledger lists every branch against an internal
       target of 9 uA at ff_hot.
     - The reference bench ``benches/reference.sp``, which prints i_ref_ua
       and the supply current of rrgm (iq_ua) at every corner in
       ``signoff run signoff/rrcomp_sky130.toml``, and the project row
       ``reference_current`` in ``signoff/rrcomp_sky130.toml`` (i_ref_ua
       within 15% of the tool's prediction).
       ``rrcomp_sky130:spec:quiescent`` stays pending until rrcomp exists
   * - 5
     - The gm estimate used the weak-inversion plateau of gm/ID (20 to
       22 S/A). At an inversion coefficient of 1 to 5 the tables give less,
       so Gm is 3.4 to 8.2 uS and the reversal current at ss_cold is 0.14 to
       0.3 uA, which puts recovery close to its limit.
     - Medium
     - The input pairs run at an inversion coefficient of 0.3 to 1, and every
       estimate comes from the tool's gm/ID tables.
     - ``tests/test_tables.py`` (gm/ID at one bias point against a hand
       calculation from the finite difference of the same sweep), the rrin
       bench row ``rrin_gm_prediction``, then
       ``rrcomp_sky130:spec:gm_prediction`` and
       ``rrcomp_sky130:spec:slew_prediction``
   * - 6
     - If the tool held the p pair and derived the n pair, an inverted ratio
       would make the n devices nine times wider and move gm by only 8 to
       20%, so the planted ratio fault could pass the 20% gm row.
     - High
     - The n pair is sized from the gm target and the p pair follows from the
       measured ratio. An inverted ratio then makes the p pair nine times
       narrower, its gm/ID falls from about 17 to about 9 S/A, and the gm
       variation reaches about 30%.
     - ``tests/test_sizing.py::test_inverted_ratio_breaks_gm`` (an inverted
       ratio must predict a gm variation over 20%),
       ``rrcomp:fault:ratio_inverted``
   * - 7
     - Narrowed MD3 and MD4 may not break recovery in a stable, well-clamped
       design, because ten times narrower followers in weak inversion move
       the clamp level by only about 80 mV.
     - Medium
     - The narrowing in the fault patch is chosen from a hand calculation of
       the recovery shift and is run on the schematic first. The design is
       never weakened to catch it, and a fault that escapes stays listed as a
       miss with its figures.
     - The faults ``follower_narrowed_vcm0p5`` and
       ``follower_narrowed_vcm2p8`` (MD3 and MD4 at 0.42 um against 6 um,
       the kit's minimum) escape: the recovery gets 18 to 25% faster, as the
       hand calculation in ``tests/faults/follower_narrowed.rst`` predicts.
       They stay on the pending list. The fault ``follower_narrowed_room``
       is caught by ``rrcomp_sky130:spec:trip_md2_room``
   * - 8
     - The Bias2 window of inequality (4) is negative at ff_hot and ss_hot
       when the mirror current must span about 400:1, down to nearly zero.
     - High
     - The floor d bounds the mirror range at about (4I + d)/d. The tool
       solves the window at every corner over that range and reports its
       width, and a window of zero or less fails the sizing.
     - ``tests/test_rrgm.py::test_window_hand_calculation`` and
       ``tests/test_rrgm.py::test_closed_window_fails``. ``illrail size``
       prints the window at every corner, and the rrgm guide (section Bias2
       window) tabulates it
   * - 9
     - Smaller points. The y swing depends on the followers' body-affected
       gate-source voltage of 1.1 to 1.6 V. Sign-off takes about 150
       transients and 90 DC and AC runs, 25 to 35 minutes on one core. A
       narrowed diversion pair is seen only at three to four times narrower
       or more.
     - Low
     - The y levels come from the tables, each issue records the time of its
       sign-off run, and the diversion fault's narrowing follows the rule of
       finding 7.
     - The sign-off time in the CI log of each issue,
       ``rrcomp:fault:diversion_narrowed``
   * - 10
     - Mirror sources MSN1 and MSN2 of about 100 um2, sized for offset, put
       about 400 fF on the mirror gate, which must slew before the output
       current changes sign. That adds 50 to 110 ns (worst at Vcm 2.8 V,
       where the mirror carries only d), for a recovery of 140 to 235 ns at tt
       and a spread near 40%.
     - High
     - MSN1 and MSN2 are kept near 15 um2 each at a gm/ID near 4 (28.4 um2
       since finding 27). The folding
       sources, whose gates sit at a fixed bias, stay large for matching, and
       larger input devices hold the offset estimate near 2 mV. The tool's
       recovery estimate includes the mirror slew and pole.
     - The three recovery rows (met), ``recovery_spread`` (stretch,
       exceeded at tt_cold with 25.3%, against 24.8% on the design of commit
       2463b8d, met at the other six corners),
       ``rrcomp_sky130:spec:offset_sigma`` (met, 2.276 mV),
       ``tests/test_rrcomp.py::test_mirror_term_hand_calculation``. The
       offset later took the mirror from 14.5 to 28.4 um2 (finding 27),
       which cost 19.3 ns of recovery at ss_cold and Vcm 2.8 V
   * - 11
     - With both starving sources saturated, the inverter's gain comes only
       from their output conductance (about 0.15 uS). x must cross a dead
       band of about 1.15 to 2.0 V before y slews (about 45 ns), and a 5%
       mismatch between the n and p starving copies moves the trip point and
       the clamp levels by about 0.25 V.
     - Medium
     - MD8 carries about 1.5 times the current of MD7, so MD2 limits the
       current at the trip point with its full gm. The tool takes the trip
       point, the clamp levels and the travel of x from a DC sweep of the
       x-to-y transfer curve.
     - ``tests/test_rrcomp.py::test_trip_point_sweep_hand_calculation``,
       ``rrcomp_sky130:spec:trip_point`` (met, 1.595 to 1.747 V), the three
       recovery rows, ``rrcomp_sky130:spec:offset_sigma`` (met, 2.276 mV)
   * - 12
     - Figures defined as device currents (min_branch_na, i_ref_ua) cannot be
       read on the extracted netlist, where devices are renumbered, so the
       checks they carry would be lost after extraction.
     - Medium
     - Internal figures come from node voltages on nets labelled in the
       layout. The reference current is read across its resistor, and the
       cascode margin is min_headroom_mv, from Vds against Vdsat of MCP1,
       MCP2, MCN1 and MCN2.
     - The reference bench reads i_ref_ua from the voltage across the
       reference resistor on the labelled nets rref_top and vss.
       The recovery bench of rrcomp reads min_headroom_mv from the nets fp1,
       fp2, md, x, fn1, fn2, bias1 and bias2 (``rrcomp_sky130:spec:min_headroom``,
       not met, see finding 1)
   * - 13
     - MD7 and MD8 must mirror the reference inside rrgm, but rrgm had no
       bias ports. A second reference would cost about 1I, and I_s would no
       longer track the unit current.
     - Low
     - rrgm brings out biasn and biasp on its symbol and layout. The rrgm
       benches leave them unloaded.
     - The ports biasn and biasp of ``cells/sky130/rrgm.spice`` and
       ``xschem/sky130/rrgm.sym``, which the rrgm benches leave unloaded.
       LVS of rrcomp with rrgm as a subcell stays pending under
       ``rrcomp:layout:rrcomp``
   * - 14
     - Scaling the bias branches to about 1.5I at Table I current densities
       cuts MB4 to about Wc(n)/48 and MB12 to about Wc(p)/32, under the
       minimum width of 0.42 um unless the cascodes are 10 um long or more.
       The tool would then write a device that cannot be drawn or lies
       outside the model bins.
     - Low
     - A small W/L is drawn at minimum width, by length or by series units,
       and refinement trims the length. Every size is checked against the
       model bins before a netlist is written.
     - ``tests/test_rrgm.py::test_narrow_bias_device_drawn_long`` (a W/L
       under the minimum width is drawn at 0.42 um by length or by series
       units) and ``tests/test_sizing.py`` (a width under 0.42 um or a
       channel over 20 um fails with a clear error). DRC and LVS of rrgm
       stay pending under ``rrcomp:layout:rrgm``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix in the architecture
     - Test or run
   * - 1
     - With the inputs at opposite rails (inp 3.3 V, inn 0.1 V), the
       diversion pairs conduct in reverse and join the n and p tails, so
       rrin draws far more than the 2I + d of a folding source out of fp1 and
       pushes the same into fn2. In rrgm the folding cascode and the mirror
       would then empty, and recovery would start from zero current. The deck
       ``rrin_full_swing.sp``, with fp1 and fp2 held at 2.7 V and fn1 and fn2
       at 0.6 V, gives 10.0I out of fp1 and into fn2, with ps2 at 1.72 V below
       ns1 at 1.78 V and ns2 at 1.80 V above ps1 at 1.74 V. The swapped
       inputs give the same on fp2 and fn1. The draw is 5.0I at ss, -20 C and
       16.4I at ff, 85 C, and it passes 2.25I once vd exceeds 2.85 V with inp at
       3.3 V (3.04 V at ss, -20 C, 2.64 V at ff, 85 C). The case holds, with
       a larger draw than the 3I it predicted.

       A later study of the planned summer around the project's rrin, with
       ideal folding sources and cascode biases at tt, ss_cold and ff_hot,
       is reported in the architecture (Current summer and bias network).
       It found no DC failure. fn2 rises to about 2.0 V and MCN2 turns off,
       which chokes the reverse path, and the mirror keeps about I + d. The
       cost is time, because a 40 mV reversal near a rail then takes 94 to
       135 ns before the output current changes sign for good.
     - High
     - The summer stays plain, with folding sources of 2I + d and no
       keep-alive current or catch devices. A project row requires a correct
       decision after full swing at Vcm 0.05 and 3.25 V and every corner,
       and prints the recovery delay against a goal of 150 ns. A second
       project row holds the supply current in every input state, vd of
       +0.4 and -0.4 V and both opposite-rail states included, to 12 uA. A
       reverse blocker in rrin, catch devices and a keep-alive current are
       held in reserve.
     - ``rrcomp_sky130:spec:full_swing_reversal`` on the fullswing bench
       of rrcomp (met, all four cases correct at every corner),
       ``full_swing_delay`` (stretch, 258.1 ns at ss_hot against the
       150 ns goal and 160.7 ns at best at ff_cold, so met at no corner), and
       ``rrcomp_sky130:spec:supply_any_state`` (iq_any_ua of 12 uA or less,
       met, 11.94 uA at ff_hot, see finding 18). The operating points of rrgm at
       opposite rails, from ``benches/review/rrgm_states.py`` at tt,
       ss_cold and ff_hot, agree with the study on fn2 (1.87 to 1.99 V), fp2
       (1.50 to 1.67 V) and the cascode that turns off, but the mirror
       holds about I + d/2 (0.46 to 0.82 uA), not I + d (user guide of
       rrgm, section Inputs at opposite rails)
   * - 2
     - In a clamped state the starved inverter balances at MD7's I_s, MD8 at
       1.5 I_s sits in triode, and MD2 sets the trip point at 3.2 V less its
       own Vsg. A short MD2 puts that near 2.1 V, where MD3 cannot hold x. The
       deck ``md2_vsg.sp`` (source 3.2 V, body 3.3 V, drain 1.65 V) gives a
       Vsg of 0.93 to 0.98 V for W 1 um, L 0.5 um and 1.15 to 1.25 V for
       W 0.42 um, L 1 um over 0.5 to 1 uA, so the trip point lies at 1.95 to
       2.27 V. A 10 um wide MD3 then needs y at 3.13 to 3.16 V to hold x at
       2.1 V, and 3.27 to 3.29 V at ss, -20 C, which MD2 cannot reach from
       3.2 V. The case holds.
     - High
     - MD2 is narrow and long for a Vsg of about 1.55 V at I_s. W 0.42 um,
       L 3.4 um gives 1.55 V at 0.75 uA (1.65 V at ss, -20 C, 1.43 V at ff,
       85 C), a trip point near 1.65 V, and a y of 2.61 to 2.64 V for MD3 at
       x of 1.65 V. The trip point must lie between 1.4 and 1.9 V, and it
       and both clamp levels are gated at every corner from the DC sweep of
       x to y.
     - ``rrcomp_sky130:spec:trip_point`` (met, 1.595 to 1.747 V),
       ``rrcomp_sky130:spec:trip_md2_room`` (met, least 65.8 mV),
       ``rrcomp_sky130:spec:trip_md1_room`` (not met, see the user guide of
       rrcomp, section Transfer curve and clamp levels),
       ``tests/test_rrcomp.py::test_trip_point_sweep_hand_calculation``

Review of the changed plan
--------------------------

A fresh reviewer, given only the requirements and the changed plan, worked
the full-swing and trip-point changes and found four more cases. The same
review found no wrong or double decision of q in the full-swing reversals
that it worked through step by step, estimated 50 to 63 degrees of clamp-loop phase margin with
the narrow MD2, and found that the 1 us window covers every ramp of 66 us or
longer.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix in the architecture
     - Test or run
   * - 17
     - With MD8 at 1.5 times MD7, y rises with at most 0.5 I_s while MD1
       still conducts. MD2 runs in strong inversion, so x must fall about
       0.15 V below the trip point even for that. At ss_cold (I_s of
       0.56 uA, a summer current of 0.135 uA) the 1.4 V rise of y on 15 fF
       takes about 63 ns, and the recovery comes to 123 to 167 ns against
       150 ns.
     - High
     - MD8 can carry three times the current of MD7 or more. It sits in
       triode at balance, so the quiescent current does not change. The
       tool's recovery estimate takes both currents that move y,
       I(MD2) - I(MD1) and I_s - I(MD2), from the transfer curve.
     - The three recovery rows at ss_cold on the schematic (met, 114.2,
       126.1 and 142.5 ns), after extraction once rrcomp is laid out,
       ``tests/test_rrcomp.py::test_md8_carries_three_times_the_starving_current``,
       ``tests/test_rrcomp.py::test_y_slew_at_constant_current_in_both_directions``
   * - 18
     - The quiescent row misses the worst supply state. At vd of -0.4 V MD3
       supplies the slewing current 2I. With inp at 0.05 V and inn at 3.25 V
       the mirror carries 4I + 2d, all sunk from x and supplied by MD3
       (2.25 uA at tt, about 3.0 uA at ff_hot), and the total at ff_hot
       reaches about 10.5 to 11.8 uA. A lead-off comparator can stay in that
       state.
     - Medium
     - The supply bench also measures vd of +0.4 and -0.4 V and both
       opposite-rail states, and a project row holds each of them to 12 uA
       at every corner. The reverse blocker is the first measure if the row
       fails.
     - ``rrcomp_sky130:spec:supply_any_state`` (iq_any_ua of 12 uA or
       less) is met, with 11.94 uA at ff_hot and (inp, inn) at (0.05, 3.25) V,
       and at most 10.25 uA at the other corners. On the design of commit
       2463b8d it read 12.21 uA at ff_hot. Running the two reference
       branches of rrgm at I/2 met it (finding 22), so the reverse blocker
       was not needed and has not been built
   * - 19
     - The recovery after full swing is likely to miss its goal. The
       summer's 94 to 135 ns and the comparator's own 50 to 100 ns add up to
       145 to 235 ns at tt, and more at ss_cold, and the study held I at its
       tt value. The reserve measures that reach 150 ns need catch gate
       levels beyond the rails.
     - Low
     - The goal stays printed, and is expected to stay unmet with the plain
       summer, until catch biases that exist on the chip are found. The 1 us
       correctness row is expected to hold (about 300 ns at ss_cold).
     - ``rrcomp_sky130:spec:full_swing_reversal`` with the real bias
       networks (met at every corner, at most 258.1 ns to the last crossing
       of q), and ``full_swing_delay``, which misses the 150 ns goal at
       every corner as expected (160.7 ns at best, ff_cold), worst when inn
       rises to 3.29 V past inp at 3.25 V
   * - 20
     - A vd of 3.2 V applied symmetrically about a Vcm of 0.05 V puts inn at
       -1.55 V, and about 3.25 V it puts inp at 4.85 V. A bench built like
       the others therefore never reaches the opposite-rail state.
     - Low
     - The fullswing bench holds (inp, inn) at (3.25, 0.05) V or
       (0.05, 3.25) V and then moves only the crossing input, in 1 ns, so the
       pair ends at Vcm 0.05 or 3.25 V with 40 mV of the opposite sign.
     - ``benches/fullswing.sp``, which holds the inputs at (3.25, 0.05) V
       or (0.05, 3.25) V and moves only the crossing input to 40 mV past the
       held one, so the pair ends at Vcm 0.03 or 3.27 V (a held input at
       0.05 V and a pair at Vcm 0.05 V cannot both hold), and
       ``tests/test_fullswing.py``. ``signoff run
       signoff/rrcomp_sky130.toml`` reads all four cases correct at every
       corner (2026-12-25)

Review of the rrgm bias networks and reference
----------------------------------------------

rrgm replaced the five-device Bias2 network and the three-device Bias1
network of Table I with smaller networks, added a start-up branch and put
biasp on the diode of the reference. Those changes went to one fresh
reviewer with the requirements, the plan and the netlist only. The reviewer
ran operating points, mismatch samples and transients of the schematic and
found the three cases below against the first sizing. The reviewer found no
fault in the start-up (it started on 1 us and 1 ms ramps at all seven
corners), the reference current or its supply sensitivity (2.3%/V), the gm
and slew rows, or the PSRR of the transconductor (98 to 106 dB at 10 kHz
nominal, 77 dB or more over 12 mismatch samples at ss_cold and ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - The floor d was mostly lost. With Vcm at 3.25 V and vd of +400 mV,
       MCP1 carried 58 nA at tt and 28 nA at ss_cold against the 125 nA and
       95 nA planned, because the folding sources sat at 0.3 to 0.7 V against
       1.3 V on the diode that they mirror, Bias1 left them only 67 to
       210 mV above saturation, and the n tails drew 2.06I at that Vcm. In 7
       of 70 mismatch samples at ss_cold the floor was zero, and the
       summer's output current then took 113 to 187 ns to change sign after
       the 400 mV test near vdd, against 43 to 45 ns nominal.
     - High
     - The tool now computes the floor from the tables with the drain
       voltages and widths of the folding sources, the n tails and the p
       tail of ps2, and sizes the folding sources for d at tt. The device
       tables gained a width sweep, because the thick-oxide models carry up
       to 1.6 times the current per square at a width of 1 um (p) and
       differ by 15% (n), which the first sizing had not seen. Bias1 comes
       from MB10, which sets a drop of 1.1 V on the folding sources, and
       MB11, a copy of the p cascode that cancels its Vsg. d is 0.45I
       nominal, so that the floor stays near 0.3I or more at every corner.
     - ``tests/test_rrgm.py::test_floor_hand_calculation``,
       ``benches/review/rrgm_states.py`` (floor at every corner, and 30
       fixed-seed mismatch samples at each cold corner)
   * - 22
     - The quiescent ledger of the plan counts about 1I for the reference,
       but it takes 2I, and the biasn branch adds another 1I. With a
       starving copy at 2I for rrcomp, the quiescent row reaches about
       9.1 uA at ff_hot and the opposite-rail state 11.6 to 12.0 uA, with
       nothing left for the leakage of MD5 and MD6.
     - Medium
     - rrgm was first left unchanged. Copies at half the width were tried
       for the reference and biasn branches, but the narrow-width effect put
       the n tails 14% above the unit current, so the branches kept the tail
       geometry. The supply rows of rrcomp judge the total, with I_s at 1I as
       the first measure and the reverse blocker as the second. Since commit
       8ad4a1b the two reference branches run at I/2 and the biasn branch
       stays at I, which takes about I from the supply (the rrgm guide,
       section Reference branches and supply current).
     - ``rrcomp_sky130:spec:quiescent`` (met, 9.50 uA at ff_hot) and
       ``rrcomp_sky130:spec:supply_any_state`` (met, 11.94 uA at ff_hot,
       against 12.21 uA on the design of commit 2463b8d), both from the run
       of commit 8ad4a1b. I_s at 1I met the row in a copy of the first
       sizing run outside CI (11.84 uA) but slowed the recovery to 146.4 ns
       at ss_cold, so it was not taken. With the reference and biasn branches
       at I/2, plainly halved copies gave 11.13 uA but emptied the folding
       floor at Vcm 2.8 V (recovery 302 to 442 ns at five corners), and
       copies drawn through the width sweep at tt gave 11.73 uA but parted
       the n and p tail currents by up to 7.5% and raised the gm variation
       to 12.47%, so neither was taken (user guide of rrcomp, section Supply
       current). The reverse blocker was not needed and has not been built
   * - 23
     - Bias2 sat above the upper edge of its window at every corner: with
       Vcm at 3.25 V and vd of +400 mV MCN1 ran at a Vds 2 to 20 mV against
       a Vdsat of 51 to 62 mV. The window was only 16 mV wide at ff_hot.
     - Low
     - The window is solved at the floor that each corner really has, and
       MB1 and MB4 are chosen for the most room to both bounds over all
       corners, because the stack falls faster with temperature than the
       upper bound. A sizing that keeps less than 30 mV stops with an error.
       ``illrail refine`` then trims MB1 and MB4 for the most room in
       simulation, over the same states and the opposite-rail ones.
     - ``tests/test_rrgm.py::test_bias2_inside_its_window``,
       ``tests/test_refine.py``,
       ``benches/review/rrgm_states.py`` (Vds less Vdsat of MCN1, MCN2,
       MSN1 and MSN2 in seven input states at every corner).
       ``rrcomp_sky130:spec:settled_headroom`` now reads the room of MCN1
       and MCN2 in the clamped states of the recovery bench at Vcm 0.5, 1.65
       and 2.8 V at every corner (met, least 18.3 mV, MCN1 at Vcm 2.8 V at
       the end of the +400 mV hold at ss_cold, in the run of commit
       8ad4a1b). The design file of that commit warns that Bias2 keeps only
       25 mV from its window at ss_cold by the tables after the trims

The reviewer also noted, without showing it as a fault, that a swing of
0.3 to 0.7 V on the drain of MD8 in 20 ns could pull biasp by 27 to 48 mV
and reverse the summer's output for about 10 ns. The recovery bench now
prints the kick of each bias net. On the schematic of commit 2463b8d ps
swung by at most 0.14 V at tt and biasp moved by at most 2.5 mV (ff_hot), so
the case does not occur. The project row ``rrcomp_sky130:spec:bias_kick`` now
holds the kick of each of the four bias nets to 20 mV at every corner. In the
run of commit 8ad4a1b it is met, with 16.0 mV at most (Bias1 at tt) and
2.6 mV at most on biasp (ff_hot).

Review of the bias nets, supply, offset and layout labels
---------------------------------------------------------

The first sizing of rrgm and rrcomp missed three project rows on the
schematic (supply with the inputs at opposite rails, cascode headroom during
the recovery transient, and MD1's room at the lower clamp), and the
narrowed-follower fault escaped. The plan was changed for the bias nets, the
supply, the offset rows and the layout labels, and one fresh reviewer, given
only the requirements and the changed plan, found the five cases below. They
are numbered as in the design review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix in the architecture
     - Test or run
   * - 24
     - Decoupling the bias nets cannot close the transient headroom row.
       After the step from -400 to +40 mV at tt, Vcm 1.65 V, the summer
       drives about 0.34 uA into x (6.8 fF), so x rises at about 50 mV/ns,
       while MD4 takes the current only after y has fallen about 1.5 V at
       up to 65 mV/ns. MCP2 is out of saturation for 15 to 25 ns even with
       ideal bias nets.
     - Medium
     - Decoupling is kept for the kicks and the counter's supply noise, not
       claimed as the cure. The transient row stays printed and is
       attempted. New project rows hold the least cascode current during
       the transient above d/2 and the settled headroom above zero.
     - Three project rows on the recovery bench, all from the run of commit
       8ad4a1b. ``rrcomp_sky130:spec:settled_headroom`` is met (least
       18.3 mV, MCN1 at Vcm 2.8 V at the end of the +400 mV hold, ss_cold).
       ``rrcomp_sky130:spec:cascode_current`` is not met at any corner
       (least -9.61 d at tt_cold, -1.29 d at ss_hot at best), because MCP2
       at Vcm 1.65 V conducts from x into fp2 for several nanoseconds after
       the step from -40 to -400 mV, which kicks x up by about 0.5 V while
       fp2 falls. ``rrcomp_sky130:spec:min_headroom`` is not met either
       (-566.5 mV at ss_cold, -577.7 mV before the decoupling). The case
       holds as the finding expected. The worst dip comes after that step
       rather than after the reversal, but x again runs ahead of the clamp,
       and the decoupling holds every bias net within 16.1 mV without curing
       it. The measures left (a faster y, less capacitance on y, more on x)
       touch only the comparator and come with its layout, so both missed
       rows stay pending (user guide of rrcomp, section Cascode headroom).
       ``tests/test_cascode_rows.py`` tests the readings, the current
       against the ngspice points of ``tests/cases/cascode_current``
       included
   * - 25
     - A 1 pF decoupling capacitor settles as a slew, not as R C. Bias2,
       charged by MF2's 0.063 uA to 2.05 V, takes about 25 us after the
       start-up releases at ss_cold, and while Bias2 is low MSU2 keeps the
       start-up branch pulling biasp down. The start-up row reads only the
       resistor voltage 20 us after the ramp, so it would pass with the
       cascodes still off.
     - Medium
     - Each capacitor is sized from the measured kick and no larger, drawn
       as a g5v0d10v5 transistor with tied terminals. The start-up row also
       reads the four bias levels at its 20 us point.
     - ``rrcomp_sky130:spec:startup_bias`` and
       ``rrcomp_sky130:spec:startup_bias_mismatch`` read Bias1, Bias2, biasn
       and biasp 20 us after the end of both the 1 us and the 1 ms ramp,
       each within 5% of its steady value (met, worst 0.080% at ss_hot on
       the 1 us ramp, and 0.062% over the 30 mismatch samples at tt). Every
       net is inside 5% of its level 6.9 us after the end of the 1 us ramp
       at the latest (ss_hot). ``rrcomp_sky130:spec:bias_kick`` holds the
       greatest kick of the recovery bench to 20 mV (met, 16.0 mV on Bias1
       at tt, against 209.1 mV before the decoupling). All figures are from
       the run of commit 8ad4a1b. The capacitors, sized for 16 mV, are CB1
       (pfet 8.9/10 um, 243.9 fF) on Bias1, CB2 (nfet 12.39/10 um, 349.4 fF)
       on Bias2 and the smallest device (0.42/10 um, about 12 fF) on biasn
       and biasp, whose own gates already hold the kick under 16 mV (the
       rrgm guide, section Decoupling capacitors).
       ``tests/test_startup_bias.py`` reads the fixture
       ``tests/cases/startup_bias_low``, in which Bias2 ends 10% low while
       the reference passes, and ``tests/test_decaps.py`` tests the sizing
       of the capacitors
   * - 26
     - The trip rows, the only catch of the narrowed-follower fault, read
       nets inside rrcomp's subcells, and the recovery bench reads rrgm's
       nets. Under a layout fault signoff probes only nets labelled in the
       top cell, so after layout those runs are voided and count as no
       catch.
     - Medium
     - Every net that a bench of a cell reads is labelled in that cell's top
       cell: for rrcomp, x, y, ps, ns and the rrgm nets.
     - Comes with the layouts of rrgm and rrcomp, with a test that every
       probed net is a label of the layout script
   * - 27
     - The offset margin is a point estimate. A sample sigma of 2.3 mV from
       30 runs puts the 95% upper bound near 3.1 mV, and the locked row
       draws its own 30 samples afresh after each layout change, so it
       would read above 3 mV in up to about one case in ten.
     - Medium
     - The design is held to a sample sigma of 2.2 mV or less over 60
       samples outside CI. The mirror is the first knob, paid for in the
       recovery rows.
     - ``rrcomp_sky130:spec:offset_sigma`` (met, 2.276 mV over the locked 30
       samples in the run of commit 8ad4a1b) and the 60-sample run of the
       user guide of rrcomp, section Offset: 2.583 mV on the first sizing,
       2.249 mV with the mirror at 2.03/14 um on the design of commit
       2463b8d and 2.251 mV on that of 8ad4a1b, which cost 19.3 ns of recovery at
       ss_cold. The next step
       of the mirror (2.155 mV) would leave 2.5 ns of the recovery limit,
       so the 2.2 mV stays missed and pending.
       ``tests/test_offset_budget.py`` compares the budget (1.92 mV on the
       design of commit 8ad4a1b) with the 60-sample sigma
   * - 28
     - The systematic-offset row cannot catch MN4 at twice its width. At
       vd = 0, MN1 and MN2 have the same gate voltage and share ns1, so they
       carry equal currents whatever MN3 and MN4 do.
     - Low
     - The row is claimed for MN1 at half width only. MN4 at twice its width
       stays a listed miss that only moves gm.
     - ``rrcomp_sky130:spec:offset_nominal`` reads 18.8 to 25.9 mV with MN1
       at half width, against 1 mV, at every corner (design of commit
       2463b8d). MN4 at twice its width
       reads 0.011 to 0.017 mV and stays listed as ``rrcomp:miss:mn4_double_width``

Finding after the layout of rrgm
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix in the architecture
     - Test or run
   * - 29
     - With rrgm's extracted netlist inside the rrcomp schematic, the wiring
       of the folding, mirror and output nodes slows the recovery past
       150 ns.
     - High
     - None yet. The rows stay pending.
     - The three recovery rows
