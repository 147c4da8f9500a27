#!/usr/bin/env python3
# rrgm operating points at the input extremes

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from illrail import benches, ngspice  # noqa: E402
from illrail import kit as kits  # noqa: E402
from illrail.refine import STATES, probe  # noqa: E402

DEVICES = {"mcp1": "pfet", "mcp2": "pfet", "mcn1": "nfet", "mcn2": "nfet", "msn1": "nfet", "msn2": "nfet",
           "msp1": "pfet", "msp2": "pfet"}
NODES = ("fp1", "fp2", "fn1", "fn2", "md")
MIRROR = ("msn1", "msn2", "mcp1", "mcp2", "mcn1", "mcn2")
BIAS = {"bias1": "xdut.bias1", "bias2": "xdut.bias2", "biasp": "biasp", "biasn": "biasn"}
FULL_SWING = ("middle", "rails_positive", "rails_negative")


def deck(kit, corner, seed=None, states=STATES):
    lines = [f"* rrgm states at {corner.name}", *kit.model_lines(corner, seed is not None),
             *([f".option seed={seed}"] if seed is not None else []),
             f".include {ROOT}/cells/sky130/rrin.spice", f".include {ROOT}/cells/sky130/rrgm.spice",
             f".option temp={corner.temp:g}", "vsup vdd 0 3.3", "vinp inp 0 1.65", "vinn inn 0 1.65",
             "vout out 0 1.65", "xdut vdd 0 inp inn out biasn biasp rrgm", ".control", "set num_threads=1"]
    for state, (positive, negative) in states.items():
        lines += [f"alter vinp dc={positive}", f"alter vinn dc={negative}", "op",
                  "let value = -i(vsup)", f'echo "{state}.supply = $&value"']
        for node in NODES:
            lines += [f"let value = v(xdut.{node})", f'echo "{state}.{node} = $&value"']
        for net, node in BIAS.items():
            lines += [f"let value = v({node})", f'echo "{state}.{net} = $&value"']
        for name, kind in DEVICES.items():
            for quantity in ("id", "vds", "vdsat"):
                lines += [f"let value = {probe(name, kind)}[{quantity}]", f'echo "{state}.{name}.{quantity} = $&value"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def margins(values, states=STATES):
    """Per state: supply, node voltages, device currents, and the smallest Vds less Vdsat of each device."""
    rows = {}
    for state in states:
        row = {"supply_ua": values[f"{state}.supply"] * 1e6,
               "mcp1_na": abs(values[f"{state}.mcp1.id"]) * 1e9, "mcp2_na": abs(values[f"{state}.mcp2.id"]) * 1e9}
        for name in DEVICES:
            row[f"{name}_mv"] = (abs(values[f"{state}.{name}.vds"]) - abs(values[f"{state}.{name}.vdsat"])) * 1e3
            row[f"{name}_ua"] = abs(values[f"{state}.{name}.id"]) * 1e6
        for node in NODES:
            row[f"{node}_v"] = values[f"{state}.{node}"]
        rows[state] = row
    return rows


def run_corner(kit, corner, folder, seed=None, states=STATES):
    name = corner.name if seed is None else f"{corner.name}_{seed}"
    run = ngspice.run(deck(kit, corner, seed, states), Path(folder) / name, "states")
    names = [f"{state}.supply" for state in states] + [f"{state}.{node}" for state in states for node in [*NODES, *BIAS]]
    names += [f"{state}.{name}.{quantity}" for state in states for name in DEVICES for quantity in ("id", "vds", "vdsat")]
    values = benches.read_values((run / "states.log").read_text(), names)
    rows = margins(values, states)
    for state in states:
        rows[state].update({f"{net}_v": values[f"{state}.{net}"] for net in BIAS})
    return rows


def mismatch(kit, corners, folder, samples, jobs):
    """The floor in MCP1 with inp above inn near vdd, over fixed-seed mismatch samples at each corner."""
    states = {"high_positive": STATES["high_positive"], "high_negative": STATES["high_negative"]}
    seeds = range(1, samples + 1)
    for corner in corners:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            rows = list(pool.map(lambda seed: run_corner(kit, corner, folder, seed, states), seeds))
        floors = sorted(min(row["high_positive"]["mcp1_na"], row["high_negative"]["mcp2_na"]) for row in rows)
        lost = sum(1 for value in floors if value < 1.0)
        print(f"mismatch {corner.name}: {samples} samples (seeds 1 to {samples}), least floor {floors[0]:.1f} nA, "
              f"median {floors[len(floors) // 2]:.1f} nA, {lost} under 1 nA")


def design_currents(kit):
    """I and the floor d of each corner from the sizing record, in uA."""
    record = json.loads((ROOT / "designs" / kit.name / "rrcomp.json").read_text())
    return {corner: (entry["unit_ua"], entry["floor_ua"]) for corner, entry in record["rrgm"]["corners"].items()}


def full_swing(results, currents):
    """Node voltages and mirror currents in the middle and at opposite rails, against I and d."""

    # Print one row per corner and state
    print()
    print("corner   state              fp1    fp2    fn1    fn2     md  supply   rise   msn1   msn2   mcp1   mcp2"
          "   mcn1   mcn2      I      d")
    for corner, rows in results.items():
        unit, floor = currents[corner]
        for state in FULL_SWING:
            row = rows[state]
            rise = row["supply_ua"] - rows["middle"]["supply_ua"]
            print(f"{corner:8s} {state:15s} " + " ".join(f"{row[f'{node}_v']:6.3f}" for node in NODES)
                  + f" {row['supply_ua']:7.3f} {rise:6.3f} " + " ".join(f"{row[f'{name}_ua']:6.3f}" for name in MIRROR)
                  + f" {unit:6.3f} {floor:6.3f}")

    # Print the bias nets and the folding sources
    print()
    print("corner   state            bias1  bias2  biasp  biasn   msp1   msp2   rise in msp1 + msp2")
    for corner, rows in results.items():
        for state in FULL_SWING:
            row = rows[state]
            rise = sum(row[f"{name}_ua"] - rows["middle"][f"{name}_ua"] for name in ("msp1", "msp2"))
            print(f"{corner:8s} {state:15s} " + " ".join(f"{row[f'{net}_v']:6.3f}" for net in BIAS)
                  + f" {row['msp1_ua']:6.3f} {row['msp2_ua']:6.3f} {rise:6.3f}")

    # Flag a mirror under the floor at opposite rails
    rails = [(corner, state) for corner in results for state in FULL_SWING[1:]]
    mirror = {key: min(results[key[0]][key[1]]["msn1_ua"], results[key[0]][key[1]]["msn2_ua"]) for key in rails}
    for (corner, state), current in mirror.items():
        floor = currents[corner][1]
        if current < floor:
            print(f"mirror under the floor at {corner}, {state}: {current:.3f} uA against d = {floor:.3f} uA")
    corner, state = min(rails, key=lambda key: mirror[key] / currents[key[0]][1])
    print(f"least mirror current at opposite rails: {mirror[corner, state]:.3f} uA "
          f"({mirror[corner, state] / currents[corner][1]:.2f} d) at {corner}, {state}")

    # Report the largest supply rise over the middle state
    rise = {key: results[key[0]][key[1]]["supply_ua"] - results[key[0]]["middle"]["supply_ua"] for key in rails}
    corner, state = max(rails, key=rise.get)
    print(f"largest supply rise at opposite rails: {rise[corner, state]:.3f} uA at {corner}, {state}")


def main():
    parser = argparse.ArgumentParser(description="rrgm operating points at the input extremes, on the schematic")
    parser.add_argument("--folder", default=str(ROOT / "build" / "review" / "rrgm_states"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of the floor at the cold corners")
    parser.add_argument("--corner", help="comma-separated corners to run, all of the limits file by default")
    args = parser.parse_args()
    kit = kits.get("sky130")
    corners = kits.corners(kit, ROOT)
    if args.corner:
        wanted = args.corner.split(",")
        unknown = sorted(set(wanted) - {corner.name for corner in corners})
        if unknown:
            parser.error(f"unknown corner {', '.join(unknown)}")
        corners = [corner for corner in corners if corner.name in wanted]
    if args.samples:
        mismatch(kit, [corner for corner in corners if corner.temp < 0], args.folder, args.samples, args.jobs)
        return 0

    # Run the corners and report each as it ends
    start = time.monotonic()
    found = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {pool.submit(run_corner, kit, corner, args.folder): corner.name for corner in corners}
        for run in as_completed(runs):
            found[runs[run]] = run.result()
            print(f"corner {runs[run]} done ({len(found)} of {len(corners)}, {time.monotonic() - start:.1f} s)",
                  flush=True)
    results = {corner.name: found[corner.name] for corner in corners}

    columns = ["supply_ua", "mcp1_na", "mcp2_na"] + [f"{name}_mv" for name in DEVICES]
    print("corner   state           " + " ".join(f"{column:>9s}" for column in columns))
    for corner, rows in results.items():
        for state, row in rows.items():
            print(f"{corner:8s} {state:15s} " + " ".join(f"{row[column]:9.1f}" for column in columns))
    for column in columns[3:]:
        corner, state = min(((corner, state) for corner in results for state in results[corner]),
                            key=lambda key: results[key[0]][key[1]][column])
        print(f"least {column}: {results[corner][state][column]:.1f} at {corner}, {state}")
    corner, state = min(((corner, "high_positive") for corner in results), key=lambda key: results[key[0]][key[1]]["mcp1_na"])
    print(f"least floor in MCP1: {results[corner][state]['mcp1_na']:.1f} nA at {corner}, {state}")
    full_swing(results, design_currents(kit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
