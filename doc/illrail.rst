illrail user guide
==================

illrail sizes the rail-to-rail comparator from the models of the PDK. Each step is one command, and each writes a file that the next step reads, so you can rerun any step alone. Every ngspice run is a batch run in its own folder under ``build/`` with one thread.

Flow
----

.. list-table::
   :header-rows: 1

   * - Command
     - Reads
     - Writes
   * - ``illrail tables --kit sky130``
     - the corners of ``signoff/rrcomp_sky130.limits.toml``
     - ``build/tables/sky130/{n,p,res}_CORNER.json`` (cached)
   * - ``illrail tables --kit sky130 --corners signoff/crossings.toml``
     - the locked corners and the ``[[corner]]`` entries of the given file, which must name the kit or include a file that does
     - the same, and ``build/tables/sky130/{n,p}_CORNER.json`` of the file's corners, each swept up to its own supply (cached)
   * - ``illrail ratio --kit sky130``
     - the tables
     - ``designs/sky130/ratio.json``
   * - ``illrail size --kit sky130``
     - the tables, the ratio, ``designs/sky130/rrcomp.targets.toml``, the trims kept in ``designs/sky130/rrcomp.json``, the kick record ``designs/sky130/kicks.toml``
     - ``designs/sky130/rrcomp.json``
   * - ``illrail refine --kit sky130``
     - the same as ``illrail size``, and ngspice runs of rrgm at every corner
     - ``designs/sky130/rrcomp.json`` with new trims (not part of ``make all``)
   * - ``python3 -m illrail.decaps FOLDER --run "..."``
     - the recovery post logs under FOLDER, one folder per corner, and the design file that was run
     - ``designs/sky130/kicks.toml`` (not part of ``make all``)
   * - ``illrail netlist``
     - the design file
     - ``cells/sky130/rrin.spice``, ``cells/sky130/rrgm.spice``, ``cells/sky130/rrcomp.spice``, ``cells/sky130/rrcomp.params.spice``
   * - ``illrail symbols``
     - the design file
     - ``xschem/sky130/rrin.sym``, ``xschem/sky130/rrgm.sym``, ``xschem/sky130/rrcomp.sym``
   * - ``illrail predict``
     - the tables, the design file
     - ``designs/sky130/prediction.json``
   * - ``make layout``
     - the design file
     - ``build/gds/rrin.gds``, then ``build/gds/rrgm.gds`` around it and ``build/gds/rrgm.notes`` (the device groups and their places)
   * - ``make pictures``
     - the two GDS files and the notes, through ``layout/render.py`` with ``$PYTHON_EXE`` (a Python that has the klayout module)
     - ``doc/rrin.png``, ``doc/rrgm.png`` (committed)
   * - ``python3 -m illrail.compare``
     - the ``spec/values.csv`` of a run on the schematic and of a run on the extracted netlist
     - a table per corner of each row on both netlists (``doc/rrgm_extracted.rst``)
   * - ``python3 -m illrail.probes``
     - a layout script and the testbenches of its cell
     - the nets that a testbench probes and the script leaves unlabelled, with exit status 1 if there is any

``make all`` runs the whole chain and then ``signoff run``. ``make rebuilt`` writes the same views into ``build/rebuilt/``, where the sign-off run compares them with the committed ones. Every step refuses a kit that it does not know and a missing or garbled input, with a one-line message, and then writes nothing.

Device tables
-------------

For each thick-oxide device and each corner of the locked table, one deck sweeps the gate from 0 to 3.3 V in 10 mV steps at a drain-source voltage of 1 V, for a 4 um wide device at lengths from 0.5 to 20 um and source-body voltages from 0 to 2.5 V. The table holds the drain current, the model's gm, gds and Vdsat at each point. Lookups are made against the current per square, ID/(W/L), interpolated in log current, and between body biases. Only the part of the sweep above the leakage floor, where the current rises at every step, is used.

A second deck sweeps each device at widths of 0.42 to 16 um and lengths of 1, 4, 10 and 20 um, with its body at its source. The models carry a different current per square at a different width (at a Vsg of 1.2 V a p device of 1 um carries 1.6 times the current per square of one of 4 um), so a lookup for a device of another width scales the 4 um table by the ratio at the nearest length, at the device's own gate voltage.

The same command measures the reference resistor, res_high_po_0p35, at every corner. One deck drives 1 uA through segments of 10 and 40 um at the corner's temperature and res setting, and the two voltages give the resistance of the head and the resistance per um. For a res or cap corner other than typical, the transistor section of the kit's library is written out with the passive corner's parameter files in place of the typical ones, because the kit pairs its passive corners with typical transistors only.

Mobility ratio
--------------

The ratio uCox(p):uCox(n) is measured, never assumed. For each device at L = 10 um, a line is fitted to sqrt(ID) against the gate voltage in saturation, over the points where gm/ID lies between 4 and 8 S/A on the strong-inversion side (an overdrive of about 0.25 to 0.5 V in the square law). The slope gives uCox = 2 slope^2 / (W/L). The output file states the method, the conditions and the fitted gate-voltage range of each device at each corner.

Sizing
------

The input stage is sized at the typical corner from ``designs/sky130/rrcomp.targets.toml``:

1. The n input devices take the gm/ID of the gm target at I/2 (gm target over unit current), and the shortest table length whose gate area meets the offset budget of each pair (the Pelgrom coefficient of a pair over the pair's sigma target, squared). The kit's mismatch section gives the threshold sigma of one device, 8.2 mV um (n) and 12 mV um (p) over the square root of its area, so the tool holds the pair coefficients 11.6 and 17.0 mV um, sqrt(2) times those.
2. The p input devices take W/L(p) = W/L(n) uCox(n)/uCox(p), with the measured ratio, and the shortest table length that meets their own area.
3. The unit sources are drawn at the longest channel (20 um) and the width that gives the target gm/ID of the sources, which sets their Vdsat and their matching.
4. Every size is checked against the model bins of the PDK (at least 0.42 um per unit, a channel from 0.5 to 20 um) before the design file is written.

The transconductor rrgm is sized next, from the ``[rrgm]`` section of the same targets file. The two reference branches run at a share of the unit current, and the reference devices at a fixed share of the weak-inversion peak of gm/ID. The reference resistor is chosen so that the loop, solved from the tables, gives that branch current at tt. MR3 and MR4, the p devices of the reference, are copies of the p tails drawn through the width sweep for the tails' gate voltage at the corner where the reference runs highest, and the unit current at each corner is the current of a p tail at the gate voltage of MR3. The mirror sources take the table length whose gate area lies nearest the area target at the mirror's gm/ID target, and the cascodes run at their own gm/ID target at their greatest currents. The Bias1 stack (MB10, MB11) is sized for a set drop on the folding sources. The folding sources are then widened until the floor that the n pairs leave in MCP1, computed with the drain voltages and widths of the devices involved, equals d at tt. The Bias2 window is solved at every corner at the corner's own unit current and floor, and the Bias2 stack (MB1, MB4) is chosen for the most room to both bounds over all corners. Every diode and every copy is sized at the width that it is drawn with. A W/L under the minimum width is drawn at 0.42 um with a longer channel, and in series units once the channel would pass 20 um. A closed Bias2 window at any corner stops the sizing with an error that names the corner, and so does a Bias2 that cannot keep the set room. Each of the four bias nets then gets a MOS capacitor to its rail, sized from the kick record (section Kick record). At every corner the tool reads the inversion coefficient of each capacitor from the tables at the net's level and stops with an error that names the net, and says that it needs the kit's MIM capacitor, if the coefficient falls under 10. ``illrail size`` prints every device, the reference resistor, the entries of Table I of the paper beside the tool's own, and the floor and the two windows at every corner. The rrgm guide (sections Bias2 window and Decoupling capacitors) gives the derivation of the window and the rule for the capacitors.

Three keys of the ``[rrgm]`` section set the reference branches and the capacitors:

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Sets
   * - ``reference_share``
     - 0.5
     - the current of each reference branch as a share of the unit current, at most 1
   * - ``decap_kick_mv``
     - 16.0
     - the kick in mV that each capacitor is sized for, below the 20 mV of the bias_kick row
   * - ``decap_length_um``
     - 10.0
     - the channel length of the capacitors

The comparator rrcomp is sized last, from the ``[rrcomp]`` section. MD7 copies the n tail at I_s (1.5I), and MD8 is made wide enough to carry three times I_s or more at the gate voltage of biasp at every corner. MD2 is drawn at the minimum width with the channel, interpolated between table lengths, that gives the target Vsg at I_s. The followers MD3 and MD4 take the narrowest width of a fixed list for which the tables keep both clamp levels of y, at the slewing current 2I, inside the room that the inverter needs at every corner, and a sizing with no such width stops with an error. The output inverter is drawn at the minimum width, the n device longer by the measured ratio. ``illrail size`` then writes the netlists of the sized design into ``build/size/sky130/`` and runs one ngspice deck per corner (``--jobs`` at a time), which reads the clamp states at Vcm 1.65 V and vd of +400, +40, -40 and -400 mV, the node capacitances of x, y and md from the BSIM operating point, and a DC sweep of a forced x with y free and with y held at VDD/2. From these it writes the trip point, both clamp levels, the travel of x and the recovery estimate of every corner into the design file and prints them. A trip point outside 1.4 to 1.9 V is written as a warning. The rrcomp guide gives the estimate and its terms.

The inversion coefficient of each input device is reported, as ID over 2 n uCox UT^2 W/L, with n taken from the weak-inversion value of gm/ID (its greatest value above 1 nA per square). A value outside the target range is written into the design file as a warning and printed, and sizing goes on, so that a wrong ratio still reaches the gm rows.

Refinement
----------

``illrail refine`` trims the sized design against simulation, as Section V-B
of the paper advises, and never touches the n:p ratio. It changes three
factors, which the design file keeps under ``trims``:

.. list-table::
   :header-rows: 1

   * - Trim
     - Acts on
     - Chosen for
   * - ``unit_current``
     - the current that the reference resistor is sized for (every device keeps its size)
     - the current of the p tail MTP3 at tt in ngspice equal to the target's unit current, within 0.2%
   * - ``MB1``
     - the width of MB1, the lower diode of the Bias2 stack, which takes the place of MB3 of Table I
     - the most room for the mirror, together with MB4
   * - ``MB4``
     - the width of MB4, the upper diode of the Bias2 stack
     - the most room for the mirror, together with MB1

The unit current is trimmed first, in at most four rounds. Then every pair of
MB1 and MB4 factors from 0.5, 0.7, 1, 1.4 and 2 is simulated at every corner
in the middle, at vd of +400 mV and -400 mV with Vcm 0.05 and 3.25 V, and in
both opposite-rail states, and after it every pair on a finer grid (steps of
0.84 to 1.19 times) around the best of them. The room of a pair is the least Vds less Vdsat of
MCN1, MCN2, MSN1 and MSN2 over all of these runs, leaving out MCN2 with inp at
vdd and inn at vss, where it is off by design. The pair with the most room is
kept if it gains more than 2 mV over the untrimmed widths. Each factor lies
between 0.5 and 2, and a design file whose trims are missing, out of range or
not numbers is refused by every step that reads it.

``illrail size`` applies the trims that the committed design file holds, so a
fresh sizing rebuilds exactly the committed design, which the sign-off's
rebuilt check compares. ``illrail size --no-trims`` sizes without them.
``illrail refine`` prints each trim and how far it moved, and the room, the
unit current in MTP3 and the gm variation at every corner before and after,
and then writes the design file. A trim that lies at the end of its range is
noted, because the best pair may lie beyond it. Run ``make design`` afterwards
to write the netlists, symbols and prediction of the trimmed design. The
refinement of the committed design took 311 s (2026-12-25, after the
reference branches were halved), and that of the design before, with the
mirror enlarged, 323 s with ``--jobs 4`` on eight cores that other runs
shared. The refinement of the first sizing took 262 to 283 s with
``--jobs 7``, and each of three runs wrote the same design file.

The Bias2 search of ``illrail size`` must keep the set room (``bias2_room_v``)
from both bounds of the window by the tables. The trims are applied after that
search, so a sizing whose trimmed Bias2 keeps less room at a corner writes a
warning that names the corner into the design file, because the trims rest on
simulation rather than on the tables.

Kick record
-----------

The decoupling capacitors of rrgm are sized from the bias-net kicks of
rrcomp's recovery bench, which ``designs/sky130/kicks.toml`` keeps. The
record names the run that made it, and holds each net's whole capacitance in
the design that was run, by the tool's own estimate, and the four kick
figures (``recovery.kick_bias1_mv`` and the three others) at every corner.
``illrail size`` reads it and refuses a record that is missing, lacks a
corner or a net, or holds a capacitance or kick that is not positive. To
write the record again, run the recovery bench at the seven corners on the
design file at hand and then::

    python3 -m illrail.decaps OUT/spec/recovery --run "COMMAND, DATE, DESIGN"

The folder holds one run folder per corner, each with the ``post.log`` of
the recovery post, and ``--run`` is copied into the record. ``--design``
(default ``designs/sky130/rrcomp.json``) names the design file that was run,
from which the capacitances are taken, and ``--output`` (default
``designs/sky130/kicks.toml``) the record. Then run ``illrail size`` and
``make design``, because the record changes the capacitors.

Prediction
----------

The predicted differential gm of rrin at Vcm of 0.5, 1.65 and 2.8 V uses only the tables and the design file, and so does the prediction of rrgm. Each input device carries I/2. Its source voltage and body bias are solved together from the tables, and a polarity counts as active while its tail source keeps its Vdsat. Where both polarities are active, the two signal pairs contribute, and near a rail the signal and auxiliary pairs of the remaining polarity contribute. The sum of the device gm values is the differential gm.

For rrgm the tool first predicts the branch current Ib of the reference at each corner, by solving the loop Vgs(MR1, Ib) = Vgs(MR2, Ib/K) + Ib R with the body of MR2 at Ib R, from the device tables and the resistor table of that corner. The unit current I is the current of a p tail at the gate voltage that Ib gives MR3, with the widths of both corrected from the width sweep. The tool then predicts gm as above at that unit current, and the slewing current as 2I. The weak-inversion value n UT ln(K)/R is printed beside the branch current, with n from the peak of gm/ID, and the supply current of rrgm as (3 + 2 W(MSP1)/W(tail) + 2 reference_share + 1 + 0.225 + 0.25) I, for the tails, the folding sources, the two reference branches, the biasn branch and the two bias networks, which is 10.55 I in the committed design.

Testbenches
-----------

``benches/rrin.sp`` holds fp1 and fp2 at 2.7 V and fn1 and fn2 at 0.6 V, feeds the source gates from diode-connected copies of the unit sources at the unit current, and sweeps Vcm from 0 to 3.3 V at vd of +5 mV and -5 mV. The differential output current is (I(fp1) - I(fp2)) + (I(fn2) - I(fn1)), and gm is its change over the 10 mV step. The post-processing step ``python3 -m illrail.post rrin`` prints ``var_pct`` (over 0.2 to 3.1 V) and ``pred_err_pct`` (against the prediction at the run's corner).

The rrgm testbenches hold the output at VDD/2 with a bench source and leave biasn and biasp open. ``benches/gm.sp`` sweeps Vcm from 0 to 3.3 V at vd of +5 mV and -5 mV and writes gm in uS, ``benches/slew.sp`` does the same at +400 mV and -400 mV and writes the output current for each sign, and ``benches/reference.sp`` takes the operating point at mid-supply and prints the branch current of the reference (the voltage on rref_top over the resistor value, which it measures on one segment in the same run) and the supply current. ``python3 -m illrail.post gm``, ``slew`` and ``reference`` turn these into the figures of the locked table (``gm.var_pct``, ``gm.pred_err_pct``, ``slew.var_pct``, ``slew.pred_err_pct``) and the project's ``reference.i_ref_err_pct``. The slewing-current figures take both signs of vd, and a positive vd that gives a negative output current is refused.

``benches/psrr.sp`` holds the output at VDD/2, sets both inputs at the row's Vcm, and runs an AC sweep from 100 Hz to 1 MHz twice, first with 1 V on vd (split over the two inputs) and then with 1 V on vdd. ``python3 -m illrail.post psrr`` prints ``psrr_10k_db`` and ``psrr_100k_db``, 20 log10 of the output current per volt of vd over the output current per volt on vdd, with both magnitudes interpolated in log frequency.

``benches/startup.sp`` takes the operating point at VDD, then ramps the supply from 0 V to VDD in the row's ramp time (1 us or 1 ms), with the inputs and the output held at half the supply so that no junction is forward biased while the supply is low. The run ends 20 us after the ramp, and its time step follows the ramp, so the 1 ms ramp also runs in about 2 s. ``python3 -m illrail.post startup`` prints ``i_err_pct``, the error of the reference current (the voltage on rref_top) at the end of the run against its value at the operating point, and ``settle_us``, the time from the end of the ramp to the last moment outside 5%. A reference that ends outside 5% gets no settling time, and its error says so. The bench saves Bias1, Bias2, biasn and biasp as well, and the post prints the same error and settling time for each of them (``bias1_err_pct``, ``bias1_settle_us`` and so on) and the greatest error of the four (``bias_err_pct``).

The rrcomp testbenches are described in the rrcomp guide (section Testbenches). ``benches/decision.sp`` and ``benches/recovery.sp`` write the waveforms of q, vd and vdd (and, for the recovery, the cascode nets of each of the three comparators), and ``python3 -m illrail.post decision`` and ``recovery`` find every reversal of vd, count the crossings of VDD/2 by q in the window that follows it, and take the last one. ``benches/supply.sp`` prints its figures itself. ``benches/trip.sp`` and ``python3 -m illrail.post trip`` read the transfer curve and the clamp states, and the margins of MD1, MD2 and MD7 use the device tables at the run's corner and the lengths in the design file, so they run only at the corners that ``illrail tables`` has swept. The clamp bench is a command, ``python3 -m illrail.clamp``, because it needs a probe inside the cell: it copies the netlist that the sign-off command hands it, moves the follower gates behind a probe, and runs its own deck. ``benches/offset.sp`` finds the offset by bisection on DC operating points, and ``python3 -m illrail.post offset`` takes the midpoint of the last bracket. ``benches/fullswing.sp`` runs the four full-swing reversals in one deck, and ``python3 -m illrail.post fullswing`` judges each like a decision. ``python3 -m illrail.offset_budget`` prints the offset sigma worked out from the kit's matching constants, group by group.

``python3 benches/crossings.py`` runs the rrin testbench at the corner crossings with its own decks, and rrgm's gm, slew, psrr and startup testbenches and rrcomp's decision, clamp, trip and recovery testbenches through ``signoff sim`` with the configuration ``signoff/crossings.toml``, which adds the crossings to the locked corners. It runs outside CI. The tool has no prediction at these corners, so the posts there take ``--without-prediction`` and print only the figures that need none. The trip and recovery posts also need the device tables of the crossings, so run ``illrail tables --kit sky130 --corners signoff/crossings.toml`` before the script.

Modules
-------

The sizing code is layered. The blocks use the helpers and, for rrgm and rrcomp, rrin, and the driver calls the blocks.

.. list-table::
   :header-rows: 1

   * - Layer
     - Modules
     - Contents
   * - helpers
     - ``devices``
     - thermal_voltage, snap, check_bins, inversion_coefficient, smallest_length, size_input, size_source, trimmed_width, draw, mos_rows
   * -
     - ``tables``
     - the device tables and their readers nearest, vgs_at, current_at, vdsat_at, conductance_share
   * -
     - ``decaps``
     - the rule, the inversion check and the kick record of the decoupling capacitors
   * -
     - ``kit``, ``errors``, ``ngspice``, ``ratio``, ``resistors``, ``trims``, ``benches``, ``views``
     - the kit, the ngspice runs, the measured ratio, the resistor tables, the trims, the bench helpers, the netlists and symbols
   * - blocks
     - ``rrin``, ``rrgm``, ``rrcomp``
     - the sizing of each cell
   * - driver
     - ``sizing``
     - reads the targets, the ratio, the tables and the kick record, and calls the blocks in order

The commands (``cli``, ``refine``, ``predict``, ``post`` and the others) sit above the driver. No block or helper imports the driver, no helper imports a block, and rrin imports neither rrgm nor rrcomp. ``tests/test_structure.py`` checks that the package has no import cycle and that the blocks and every helper keep this direction. When the helpers were moved out of ``sizing.py`` (commit 34ffebc), ``illrail size`` rewrote the committed design file byte for byte (compared with ``cmp``), and the netlists, symbols and prediction written from it showed no difference with ``diff``.
