# illrail

illrail sizes, draws and checks a constant-gm, constant-slew rail-to-rail transconductor and the asynchronous comparator built on it, for the single-slope converter and the lead-off detector of a wearable ECG patch. The circuit is the input structure of Redman-White (Section IV) with a folded-cascode current summer and the feedback current comparator of Section VI, on 3.3 V thick-oxide devices of SKY130 (nfet_g5v0d10v5, pfet_g5v0d10v5). The tool tabulates gm/ID from ngspice sweeps at every corner, measures the uCox(p):uCox(n) ratio, sizes the devices, writes the netlists and xschem symbols, and predicts the transconductance. Magic Tcl scripts draw the layout, and the `signoff` command judges DRC, LVS, extraction and every row of the specification. The input stage `rrin` is sized, drawn and clean in DRC, LVS and extraction, and meets its own rows at every corner. The transconductor `rrgm` (input stage, folded-cascode summer, bias networks and its own constant-gm reference, whose two branches run at half the unit current) is sized, trimmed against simulation by `illrail refine` and drawn around the rrin layout by `layout/rrgm.tcl`. It is clean in DRC and LVS (15922 um2 with rrin) and meets the gm, slew, PSRR, reference, start-up and start-up bias rows at every corner on its extracted netlist. The tool predicts its gm, slewing current and reference current within 2.5% of ngspice. Each of its four bias nets carries a MOS decoupling capacitor, sized from the kicks recorded on the recovery bench (`designs/sky130/kicks.toml`, written by `python3 -m illrail.decaps`). The planted faults diversion_narrowed, ratio_inverted and startup_removed travel through its layout and are caught on its extracted netlist. The comparator `rrcomp` (rrgm followed by the feedback current comparator) is sized by the tool, which also sweeps its transfer curve. On its schematic it makes a correct decision at all 13 levels of Vcm at every corner and after full swing from opposite rails, and recovers within 142.7 ns at the three levels of the recovery rows (limit 150 ns, and the slowest decision, at Vcm 2.2 V and ss_cold, takes 148.0 ns). With rrgm's extracted netlist in place of its schematic, the recovery rows fail (at Vcm 2.8 V already at tt, and at all three levels at ss_cold). It draws at most 9.49 uA at rest and 11.92 uA in any input state (limit 12 uA), holds every bias net within 16.0 mV after a step of the input (limit 20 mV), and has an offset sigma of 2.28 mV over the locked 30 samples (limit 3 mV, and 2.25 mV over 60 on the design before decoupling, against the plan's 2.2 mV) with a systematic offset under 0.02 mV. On the schematic it misses four project rows: q pulses across VDD/2 after the step from -40 to -400 mV at Vcm 0.5 V at ff_hot (no_false_edge), the cascode headroom dips below zero during the recovery transient (min_headroom), MCP2 conducts in reverse for several nanoseconds in the same transient (cascode_current), and MD1 leaves saturation at the lower clamp level (trip_md1_room). Besides, the delay after full swing misses its 150 ns goal, the recovery spread misses its 25% goal at tt_cold (25.3%), and the planted narrowed-follower fault escapes the recovery rows. It is not laid out yet. The figures come from `signoff run signoff/rrcomp_sky130.toml` on 2026-12-25 on the committed design, rrgm's rows on its extracted netlist and rrcomp's on its schematic. Every item that is not built or not met yet stands in `signoff/pending`.

## Set-up

On a fresh machine, two commands do all the set-up. The first runs the main job (device tables, ratio, sizing, netlists, symbols, prediction, layout and sign-off), the second passes the tests:

    make all
    make test

Both install the Python package and its dependencies (numpy, scipy, jinja2 and pytest, from PyPI) with `python3 -m pip install -e '.[test]'`. The main job takes a few minutes on two cores; `make JOBS=8 all` runs more ngspice sweeps at once.

## Tools

The flow needs these programs on PATH and the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`):

| Program | Used for |
|---|---|
| python3 (3.11 or newer) | the illrail tool and the tests |
| ngspice | device sweeps and testbenches |
| magic | layout, extraction |
| netgen, klayout | LVS and DRC, run by signoff |
| a Python with the klayout module, named by `$PYTHON_EXE` | `make pictures`, which renders the layouts for the guides |
| signoff | the project's sign-off |

`signoff` is the project's sign-off command, installed on the machine (`signoff help`). The configuration is `signoff/rrcomp_sky130.toml`, which includes the locked limits `signoff/rrcomp_sky130.limits.toml` (copied from the lock by `make lock`, never edited). Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints after each run.

## Layout of the repository

| Path | Contents |
|---|---|
| illrail/ | the tool (`python3 -m illrail` or `illrail`) |
| designs/sky130/ | design targets (edited directly), the kick record written by `python3 -m illrail.decaps`, and the sizing, ratio and prediction written by the tool |
| cells/sky130/ | netlists written by the tool |
| xschem/sky130/ | symbols written by the tool |
| layout/ | Magic Tcl scripts, and the KLayout Python script that renders a layout to a picture |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest, with tests/cases (own inputs) and tests/fixtures (files from elsewhere) |
| doc/ | user guide, cell notes with pictures of the layouts, design review |

The user guide is doc/illrail.rst, and the cells are described in doc/rrin.rst, doc/rrgm.rst and doc/rrcomp.rst.
