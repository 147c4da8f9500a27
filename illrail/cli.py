# illrail command line

import argparse
import json
import os
import sys
from pathlib import Path

from illrail import kit as kits
from illrail import predict as predictor
from illrail import ratio as ratios
from illrail import refine, resistors, sizing, tables, views
from illrail import trims as trimming
from illrail.errors import IllrailError


def design_folder(args, kit):
    return Path(args.root) / "designs" / kit.name


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(data, indent=1) + "\n"
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)
    print(f"wrote {path}")


def table_folder(args, kit):
    return Path(args.tables) if args.tables else Path(args.root) / "build" / "tables" / kit.name


def command_tables(args, kit):
    extra = kits.extra_corners(kit, args.corners, args.root) if args.corners else []
    if extra:
        print(f"tables: {len(extra)} corners of {args.corners} beside the locked ones: "
              + ", ".join(corner.name for corner in extra), flush=True)
    folder = tables.build(kit, args.root, table_folder(args, kit), workers=args.jobs, force=args.force, extra=extra)
    resistors.build(kit, args.root, table_folder(args, kit), force=args.force)
    print(f"tables in {folder}")


def command_ratio(args, kit):
    result = ratios.measure(kit, args.root, table_folder(args, kit))
    for corner, entry in result["corners"].items():
        print(f"ratio: {corner:8s} uCox(p):uCox(n) = {entry['ratio_p_to_n']:.4f}")
    write_json(args.output or design_folder(args, kit) / "ratio.json", result)


def command_size(args, kit):
    folder = design_folder(args, kit)
    trims = trimming.neutral() if args.no_trims else trimming.stored(args.trims or folder / f"{kit.design}.json")
    print("size: trims " + ", ".join(f"{name} x {value:g}" for name, value in trims.items()))
    design = sizing.size(kit, args.root, args.targets, args.ratio or folder / "ratio.json", table_folder(args, kit), trims,
                         args.jobs)
    for cell in views.CELLS:
        for warning in design[cell]["warnings"]:
            print(f"warning: {cell}: {warning}")
        for name, device in design[cell]["devices"].items():
            series = f" x {device['series']} in series" if device.get("series", 1) > 1 else ""
            bias = f", gm/ID = {device['gm_id']:g} S/A" if "gm_id" in device else ", off in operation"
            print(f"size: {cell} {name:12s} W = {device['w']:g} um, L = {device['l']:g} um{series}{bias}")
    cell = design["rrgm"]
    print(f"size: rrgm reference resistor {cell['resistor']['segments']} x {cell['resistor']['model']} "
          f"L = {cell['resistor']['segment_l']:g} um, {cell['resistor']['r_kohm']:g} kohm at the nominal corner")
    for name, entry in cell["table_i"].items():
        drawn = "not drawn" if entry["drawn_ratio"] is None else f"drawn {entry['drawn_ratio']:.4f}"
        print(f"table I: {name:4s} {entry['table']:9s} ratio {entry['table_ratio']:.4f}, recomputed "
              f"{entry['recomputed_ratio']:.4f}, {drawn}")
    for corner, entry in cell["corners"].items():
        print(f"floor: {corner:8s} d = {entry['floor_ua']:.4f} uA at I = {entry['unit_ua']:.4f} uA, "
              f"folding-source drop {entry['fold_drop_v']:.3f} V")
        print(f"window: {corner:8s} Bias2 {entry['bias2_lower_v']:.3f} to {entry['bias2_upper_v']:.3f} V "
              f"({entry['bias2_window_mv']:.0f} mV), set at {entry['bias2_v']:.3f} V; Bias1 {entry['bias1_lower_v']:.3f} "
              f"to {entry['bias1_upper_v']:.3f} V, set at {entry['bias1_v']:.3f} V")
    print(f"size: rrcomp I_s = {design['rrcomp']['starve_ua']:g} uA at the nominal corner")
    for corner, entry in design["rrcomp"]["corners"].items():
        print(f"transfer: {corner:8s} trip {entry['trip_v']:.3f} V, y clamped at {entry['y_low_v']:.3f} and "
              f"{entry['y_high_v']:.3f} V, x from {entry['x_low_v']:.3f} to {entry['x_high_v']:.3f} V, "
              f"x travel {entry['x_travel_mv']:.1f} mV at +-40 mV")
        estimates = "  ".join(f"{vcm} V: {value['total_ns']:.0f} ns ({value['mirror_ns']:.0f} + {value['x_travel_ns']:.0f} "
                              f"+ {value['y_slew_ns']:.0f}, {value['direction']})"
                              for vcm, value in entry["recovery_estimate"].items())
        print(f"estimate: {corner:8s} {estimates}")
    write_json(args.output or folder / f"{kit.design}.json", design)


def command_netlist(args, kit):
    source = args.design or design_folder(args, kit) / f"{kit.design}.json"
    design = sizing.load(source)
    files = views.netlist(kit, design, display(source, args.root))
    folder = Path(args.output or Path(args.root) / "cells" / kit.name)
    views.write(files, folder)
    for name in files:
        print(f"wrote {folder / name}")


def command_symbols(args, kit):
    source = args.design or design_folder(args, kit) / f"{kit.design}.json"
    design = sizing.load(source)
    folder = Path(args.output or Path(args.root) / "xschem" / kit.name)
    for cell in views.CELLS:
        views.write({f"{cell}.sym": views.symbol(design, display(source, args.root), cell)}, folder)
        print(f"wrote {folder / f'{cell}.sym'}")


def command_predict(args, kit):
    source = args.design or design_folder(args, kit) / f"{kit.design}.json"
    design = sizing.load(source)
    result = predictor.predict(kit, design, args.root, table_folder(args, kit))
    for cell in ("rrin", "rrgm"):
        for corner, entry in result[cell]["corners"].items():
            values = "  ".join(f"{vcm} V: {entry[f'{vcm:g}']['gm_us']:.3f} uS" for vcm in result["vcm_v"])
            extra = f"  I_ref {entry['i_ref_ua']:.4f} uA" if cell == "rrgm" else ""
            print(f"predict: {cell} {corner:8s} {values}  variation {entry['var_pct']:.2f}%{extra}")
    write_json(args.output or design_folder(args, kit) / "prediction.json", result)


def command_refine(args, kit):
    folder = design_folder(args, kit)
    run = Path(args.root) / "build" / "refine" / kit.name
    design, trims, before, after = refine.refine(kit, args.root, args.targets, args.ratio or folder / "ratio.json",
                                                 table_folder(args, kit), run, args.jobs)
    for name, value in trims.items():
        print(f"refine: trim {name} x {value:g} (moved {100 * (value - 1):+.2f}%)")
    print(f"refine: {'corner':8s} {'room before':>12s} {'room after':>11s} {'I before':>9s} {'I after':>8s} "
          f"{'gm var before':>14s} {'gm var after':>13s}")
    for corner in before:
        old, new = before[corner], after[corner]
        print(f"refine: {corner:8s} {old['room_v'] * 1e3:9.1f} mV {new['room_v'] * 1e3:8.1f} mV {old['unit_ua']:9.4f} "
              f"{new['unit_ua']:8.4f} {old['gm_var_pct']:13.2f}% {new['gm_var_pct']:12.2f}%")
    write_json(args.output or folder / f"{kit.design}.json", design)
    print("refine: run 'make design' to write the views and the prediction of the trimmed design")


def display(path, root):
    return f"the design file {Path(path).name}"


COMMANDS = {
    "tables": (command_tables, "sweep the thick-oxide devices at every corner into build/tables"),
    "ratio": (command_ratio, "measure uCox(p):uCox(n) at every corner"),
    "size": (command_size, "size rrin, rrgm and rrcomp into the design file"),
    "netlist": (command_netlist, "write the cell netlists from the design file"),
    "symbols": (command_symbols, "write the xschem symbols from the design file"),
    "refine": (command_refine, "trim the unit current, MB1 and MB4 against simulation and store the trims"),
    "predict": (command_predict, "predict gm, slewing and reference currents at three common-mode levels"),
}


def parser():
    top = argparse.ArgumentParser(prog="illrail", description="Sizing tool for the rail-to-rail comparator.")
    steps = top.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        step = steps.add_parser(name, help=text, description=text)
        step.add_argument("--kit", default="sky130")
        step.add_argument("--root", default=".", help="project folder (default: here)")
        step.add_argument("--tables", help="folder of device tables (default: build/tables/KIT)")
        step.add_argument("--output", help="where to write (default: the project's place for it)")
        if name == "tables":
            step.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, one thread each")
            step.add_argument("--force", action="store_true", help="sweep again even where a table exists")
            step.add_argument("--corners", help="configuration whose [[corner]] entries are swept as well, "
                                                "such as signoff/crossings.toml (path under --root)")
        if name in ("size", "refine"):
            step.add_argument("--targets", help="design targets (default: designs/KIT/rrcomp.targets.toml)")
            step.add_argument("--ratio", help="measured ratio (default: designs/KIT/ratio.json)")
        if name == "size":
            step.add_argument("--trims", help="design file whose trims to apply (default: designs/KIT/rrcomp.json)")
            step.add_argument("--no-trims", action="store_true", help="size without trims, as refinement starts")
        if name in ("size", "refine"):
            step.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, one thread each")
        if name in ("netlist", "symbols", "predict"):
            step.add_argument("--design", help="design file (default: designs/KIT/rrcomp.json)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        kit = kits.get(args.kit)
        COMMANDS[args.command][0](args, kit)
    except IllrailError as error:
        print(f"illrail {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0
