#!/usr/bin/env python3
# Operating points of the rrgm survivors

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/review"))

import survivors  # noqa: E402
from illrail import benches, ngspice  # noqa: E402
from illrail import kit as kits  # noqa: E402

NODES = ("bias1", "bias2", "biasp", "su", "fp1", "fp2", "fn1", "fn2", "md", "x")
DEVICES = {"mcp1": "pfet", "mcp2": "pfet", "mcn1": "nfet", "mcn2": "nfet", "msp1": "pfet", "msp2": "pfet",
           "msn1": "nfet", "msn2": "nfet", "msu1": "nfet", "msu2": "pfet", "mf1": "nfet", "mb10": "pfet"}
STATES = {"pos40": (1.67, 1.63), "neg40": (1.63, 1.67), "low_pos40": (0.27, 0.23), "high_neg40": (3.03, 3.07),
          "rails_positive": (3.25, 0.05), "rails_negative": (0.05, 3.25)}
DESIGNS = ("clean", "MF1_double_width", "MB10_half_length", "MSU2_double_width", "MCP1_double_length",
           "MCN2_half_length")


def net(node):
    return f"xdut.{node}" if node in ("x", "biasp", "biasn") else f"xdut.xgm.{node}"


def deck(kit, corner, folder):
    lines = [f"* survivor operating points at {corner.name}", *kit.model_lines(corner),
             *[f".include {folder}/cells/sky130/{cell}.spice" for cell in ("rrin", "rrgm", "rrcomp")],
             f".option temp={corner.temp:g}", f"vsup vdd 0 {corner.vdd:g}", "vinp inp 0 1.65", "vinn inn 0 1.65",
             "xdut vdd 0 inp inn q rrcomp", ".control", "set num_threads=1"]
    names = []
    for state, (positive, negative) in STATES.items():
        lines += [f"alter vinp dc={positive}", f"alter vinn dc={negative}", "op",
                  "let value = -i(vsup)", f'echo "{state}.supply = $&value"']
        names.append(f"{state}.supply")
        for node in NODES:
            lines += [f"let value = v({net(node)})", f'echo "{state}.{node} = $&value"']
            names.append(f"{state}.{node}")
        for name, kind in DEVICES.items():
            for quantity in ("id", "vds", "vdsat"):
                lines += [f"let value = @m.xdut.xgm.x{name}.msky130_fd_pr__{kind}_g5v0d10v5[{quantity}]",
                          f'echo "{state}.{name}.{quantity} = $&value"']
                names.append(f"{state}.{name}.{quantity}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def main():
    parser = argparse.ArgumentParser(description="Operating points of the rrgm survivors at tt, on the schematic")
    parser.add_argument("--folder", default=str(ROOT / "build/survivors/points"))
    arguments = parser.parse_args()
    kit = kits.get("sky130")
    corner = next(corner for corner in kits.corners(kit, ROOT) if corner.name == "tt")

    # run each design from one copy of the working tree
    snapshot = Path(tempfile.mkdtemp(prefix="survivor_points_"))
    tree = survivors.take_snapshot(snapshot)
    print(f"working tree {tree}", flush=True)
    results = {}
    for name in DESIGNS:
        folder = Path(tempfile.mkdtemp(prefix=f"survivor_points_{name}_"))
        shutil.copytree(snapshot, folder, symlinks=True, dirs_exist_ok=True)
        if name != "clean":
            survivors.apply_fault(folder, *survivors.FAULTS[name])
        text, names = deck(kit, corner, folder)
        run = ngspice.run(text, Path(arguments.folder) / name, "points")
        results[name] = benches.read_values((run / "points.log").read_text(), names)
        shutil.rmtree(folder)
        print(f"{name} done", flush=True)
    shutil.rmtree(snapshot)

    # print node voltages, then Vds less Vdsat and the current of each device
    for state in STATES:
        print(f"\n{state}\ndesign               supply " + " ".join(f"{node:>6s}" for node in NODES))
        for name, values in results.items():
            print(f"{name:20s} {values[f'{state}.supply'] * 1e6:6.3f} "
                  + " ".join(f"{values[f'{state}.{node}']:6.3f}" for node in NODES))
        print("margin mV/id uA      " + " ".join(f"{device:>9s}" for device in DEVICES))
        for name, values in results.items():
            cells = []
            for device in DEVICES:
                room = abs(values[f"{state}.{device}.vds"]) - abs(values[f"{state}.{device}.vdsat"])
                cells.append(f"{room * 1e3:4.0f}/{abs(values[f'{state}.{device}.id']) * 1e6:4.2f}")
            print(f"{name:20s} " + " ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
