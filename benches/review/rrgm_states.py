#!/usr/bin/env python3
# rrgm operating points at the input extremes

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from illrail import benches, ngspice  # noqa: E402
from illrail import kit as kits  # noqa: E402

# name: (inp, inn) in V
STATES = {
    "middle": (1.65, 1.65),
    "high_positive": (3.45, 3.05),
    "high_negative": (3.05, 3.45),
    "low_positive": (0.25, -0.15),
    "low_negative": (-0.15, 0.25),
    "rails_positive": (3.25, 0.05),
    "rails_negative": (0.05, 3.25),
}
DEVICES = {"mcp1": "pfet", "mcp2": "pfet", "mcn1": "nfet", "mcn2": "nfet", "msn1": "nfet", "msn2": "nfet",
           "msp1": "pfet", "msp2": "pfet"}


def probe(name, kind):
    return f"@m.xdut.x{name}.msky130_fd_pr__{kind}_g5v0d10v5"


def deck(kit, corner, seed=None, states=STATES):
    lines = [f"* rrgm states at {corner.name}", *kit.model_lines(corner, seed is not None),
             *([f".option seed={seed}"] if seed is not None else []),
             f".include {ROOT}/cells/sky130/rrin.spice", f".include {ROOT}/cells/sky130/rrgm.spice",
             f".option temp={corner.temp:g}", "vsup vdd 0 3.3", "vinp inp 0 1.65", "vinn inn 0 1.65",
             "vout out 0 1.65", "xdut vdd 0 inp inn out biasn biasp rrgm", ".control", "set num_threads=1"]
    for state, (positive, negative) in states.items():
        lines += [f"alter vinp dc={positive}", f"alter vinn dc={negative}", "op",
                  "let value = -i(vsup)", f'echo "{state}.supply = $&value"']
        for name, kind in DEVICES.items():
            for quantity in ("id", "vds", "vdsat"):
                lines += [f"let value = {probe(name, kind)}[{quantity}]", f'echo "{state}.{name}.{quantity} = $&value"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def margins(values, states=STATES):
    """Per state: supply, MCP1 and MCP2 currents, and the smallest Vds less Vdsat of each device."""
    rows = {}
    for state in states:
        row = {"supply_ua": values[f"{state}.supply"] * 1e6,
               "mcp1_na": abs(values[f"{state}.mcp1.id"]) * 1e9, "mcp2_na": abs(values[f"{state}.mcp2.id"]) * 1e9}
        for name in DEVICES:
            row[f"{name}_mv"] = (abs(values[f"{state}.{name}.vds"]) - abs(values[f"{state}.{name}.vdsat"])) * 1e3
        rows[state] = row
    return rows


def run_corner(kit, corner, folder, seed=None, states=STATES):
    name = corner.name if seed is None else f"{corner.name}_{seed}"
    run = ngspice.run(deck(kit, corner, seed, states), Path(folder) / name, "states")
    names = [f"{state}.supply" for state in states]
    names += [f"{state}.{name}.{quantity}" for state in states for name in DEVICES for quantity in ("id", "vds", "vdsat")]
    return margins(benches.read_values((run / "states.log").read_text(), names), states)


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


def main():
    parser = argparse.ArgumentParser(description="rrgm operating points at the input extremes, on the schematic")
    parser.add_argument("--folder", default=str(ROOT / "build" / "review" / "rrgm_states"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of the floor at the cold corners")
    args = parser.parse_args()
    kit = kits.get("sky130")
    corners = kits.corners(kit, ROOT)
    if args.samples:
        mismatch(kit, [corner for corner in corners if corner.temp < 0], args.folder, args.samples, args.jobs)
        return 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip([corner.name for corner in corners],
                           pool.map(lambda corner: run_corner(kit, corner, args.folder), corners)))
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
