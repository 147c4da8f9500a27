#!/usr/bin/env python3
# Offset on slow ramps against the bisection
#
# Run from the checkout root on a run folder of the offset testbench that signoff left, for example
#   PYTHONPATH=. python3 benches/review/offset_ramp.py build/offset/s60/spec/offset/tt_sample_1
# The run's own deck is replayed with the same seed and simulator settings, with vd ramped up and
# then down through the bisected offset at two rates. The mean of the two crossings must match the
# bisection, and half their difference is the ramp-rate error that a ramp search would carry.

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from illrail import benches
from illrail.errors import IllrailError

SPAN = 2e-3
RATES_MV_PER_US = (0.1, 0.02)


def ramp_deck(text, centre, duration):
    deck, count = re.subn(r"(?m)^vd d 0 0$", (
        f"vd d 0 pwl(0 {centre - SPAN:.9g} {duration:.6g} {centre + SPAN:.9g} "
        f"{2 * duration:.6g} {centre - SPAN:.9g})"), text)
    if count != 1:
        raise IllrailError("the run deck has no single 'vd d 0 0' source line")
    head, control, _ = deck.partition(".control")
    if not control:
        raise IllrailError("the run deck has no control block")
    step = duration / 4000
    return head + "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.6g} {2 * duration:.6g} 0 {step:.6g}",
        "let vd = v(inp) - v(inn)", "let q = v(q)", "let vdd = v(vdd)",
        "wrdata ramp.txt vd q vdd", ".endc", ".end", ""])


def crossing_levels(path):
    time, vd, q, vdd = benches.read_curve(path, ("time", "vd", "q", "vdd"))
    found = benches.crossings(time, q, benches.supply_level(vdd) / 2)
    if len(found) != 2:
        raise IllrailError(f"q crosses VDD/2 {len(found)} times on the ramp up and down, not twice")
    return [float(np.interp(moment, time, vd)) for moment in found]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset of one run of the offset testbench on slow ramps against its bisection.")
    parser.add_argument("run", type=Path, help="a run folder of the offset testbench")
    parser.add_argument("--spiceinit", type=Path, help="the simulator settings of that run "
                        "(default: the spice folder three levels above the run)")
    args = parser.parse_args(argv)
    try:
        spiceinit = args.spiceinit or args.run.parents[2] / "spice" / ".spiceinit"
        for path in (args.run / "run.sp", args.run / "cells.spice", args.run / "offset.txt", spiceinit):
            if not path.exists():
                raise IllrailError(f"{path} not found")
        vd, q, vdd = benches.read_curve(args.run / "offset.txt", ("vd", "q", "vdd"))
        bisected, _ = benches.offset_from_trials(vd, q, vdd)
        print(f"bisection: {bisected * 1e3:.4f} mV")
        for rate in RATES_MV_PER_US:
            duration = 2 * SPAN * 1e3 / rate * 1e-6
            folder = args.run.parent / f"{args.run.name}_ramp_{rate:g}"
            folder.mkdir(exist_ok=True)
            shutil.copy(args.run / "cells.spice", folder)
            shutil.copy(spiceinit, folder / ".spiceinit")
            (folder / "ramp.sp").write_text(ramp_deck((args.run / "run.sp").read_text(), bisected, duration))
            print(f"ramp at {rate:g} mV/us: {2 * duration * 1e6:.0f} us of transient in {folder}", flush=True)
            done = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=folder, capture_output=True, text=True)
            (folder / "ramp.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0:
                raise IllrailError(f"ngspice failed, see {folder / 'ramp.log'}")
            rising, falling = crossing_levels(folder / "ramp.txt")
            mean = (rising + falling) / 2
            print(f"ramp at {rate:g} mV/us: up {rising * 1e3:.4f} mV, down {falling * 1e3:.4f} mV, "
                  f"mean {mean * 1e3:.4f} mV, half difference {(rising - falling) / 2 * 1e3:.4f} mV, "
                  f"mean less bisection {(mean - bisected) * 1e3:+.4f} mV", flush=True)
    except IllrailError as failure:
        print(f"offset_ramp: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
