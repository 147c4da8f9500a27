# illrail

illrail sizes, draws and checks a constant-gm, constant-slew rail-to-rail transconductor and the asynchronous comparator built on it, for the single-slope converter and the lead-off detector of a wearable ECG patch. The circuit is the input structure of Redman-White (Section IV) with a folded-cascode current summer and the feedback current comparator of Section VI, on 3.3 V thick-oxide devices of SKY130 (nfet_g5v0d10v5, pfet_g5v0d10v5). The tool tabulates gm/ID from ngspice sweeps at every corner, measures the uCox(p):uCox(n) ratio, sizes the devices, writes the netlists and xschem symbols, and predicts the transconductance. Magic Tcl scripts draw the layout, and the `signoff` command judges DRC, LVS, extraction and every row of the specification. The input stage `rrin` is sized, drawn and clean in DRC, LVS and extraction, and meets its own rows at every corner. The transconductor `rrgm` (input stage, folded-cascode summer, bias networks and its own constant-gm reference) is sized, trimmed against simulation by `illrail refine`, and meets the gm, slew, PSRR, reference and start-up rows at every corner on its schematic, and the tool predicts its gm, slewing current and reference current within 2.1% of ngspice. It is not laid out yet. The comparator `rrcomp` (rrgm followed by the feedback current comparator) is sized by the tool, which also sweeps its transfer curve. On its schematic it makes a correct decision at all 13 levels of Vcm at every corner and after full swing from opposite rails, recovers within 137.9 ns at the three levels of the recovery rows (limit 150 ns; the slowest decision, at Vcm 2.2 V, takes 142.9 ns), draws at most 9.82 uA at rest (limit 12 uA), and has an offset sigma of 2.27 mV over the locked 30 samples (limit 3 mV; 2.25 mV over 60, against the plan's 2.2 mV) with a systematic offset under 0.02 mV. On the schematic it misses four project rows: q pulses across VDD/2 for a few nanoseconds after the step from -40 to -400 mV at Vcm 0.5 V at the hot corners (no_false_edge), the supply current with the inputs at opposite rails at ff_hot is 12.21 uA against 12 uA, the cascode headroom dips below zero during the recovery transient, and MD1 leaves saturation at the lower clamp level. Besides, the delay after full swing misses its 150 ns goal, and the planted narrowed-follower fault escapes the recovery rows. It is not laid out yet. Every item that is not built or not met yet stands in `signoff/pending`.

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
| signoff | the project's sign-off |

`signoff` is the project's sign-off command, installed on the machine (`signoff help`). The configuration is `signoff/rrcomp_sky130.toml`, which includes the locked limits `signoff/rrcomp_sky130.limits.toml` (copied from the lock by `make lock`, never edited). Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints after each run.

## Layout of the repository

| Path | Contents |
|---|---|
| illrail/ | the tool (`python3 -m illrail` or `illrail`) |
| designs/sky130/ | design targets (hand-written) and the sizing, ratio and prediction written by the tool |
| cells/sky130/ | netlists written by the tool |
| xschem/sky130/ | symbols written by the tool |
| layout/ | Magic Tcl scripts |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest, with tests/cases (own inputs) and tests/fixtures (files from elsewhere) |
| doc/ | user guide, cell notes, design review |

The user guide is doc/illrail.rst, and the cells are described in doc/rrin.rst, doc/rrgm.rst and doc/rrcomp.rst.
