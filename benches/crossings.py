# rrin and rrgm testbenches at the corner crossings

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from illrail import benches, ngspice
from illrail.errors import IllrailError

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CONFIG = "signoff/crossings.toml"

# name, process, temperature, supply
CROSSINGS = [
    ("ss_cold", "ss", -20, 3.3),
    ("ff_hot_low_supply", "ff", 85, 3.0),
    ("sf_cold", "sf", -20, 3.3),
    ("sf_hot", "sf", 85, 3.3),
    ("fs_cold", "fs", -20, 3.3),
    ("fs_hot", "fs", 85, 3.3),
]

REFERENCE = "ss_cold"
LEVELS = (0.5, 1.65, 2.8)
RAMPS = (1e-6, 1e-3)
WIDTH = 22


def deck(process, temp, vdd):
    title, body = (ROOT / "benches" / "rrin.sp").read_text().split("\n", 1)
    body = body.replace("../cells/", f"{ROOT}/cells/")
    body, count = re.subn(r"(?m)^(\.param vdd=)3\.3\b", rf"\g<1>{vdd}", body)
    if count != 1:
        raise IllrailError("the rrin testbench no longer sets vdd in one .param line")
    return f"{title}\n.lib {MODELS} {process}\n.option temp={temp}\n.include {ROOT}/cells/sky130/rrin.spice\n{body}"


def run_rrin(folder):
    print(f"rrin: own testbench at {len(CROSSINGS)} crossings, in {folder}", flush=True)
    print(f"{'crossing':{WIDTH}s} {'gm 0.5 V':>9s} {'gm 1.65 V':>9s} {'gm 2.8 V':>9s} {'var_pct':>8s}")
    failed = False
    for name, process, temp, vdd in CROSSINGS:
        try:
            run = ngspice.run(deck(process, temp, vdd), folder / name, "rrin")
            vcm, gm = benches.read_curve(run / "rrin_gm.txt")
            levels = [float(gm[abs(vcm - level).argmin()]) for level in LEVELS]
            figure = benches.variation_pct(vcm, gm)
        except IllrailError as error:
            print(f"{name:{WIDTH}s} failed: {error}", flush=True)
            failed = True
            continue
        print(f"{name:{WIDTH}s} {levels[0]:9.3f} {levels[1]:9.3f} {levels[2]:9.3f} {figure:8.2f}", flush=True)
    return failed


def rrgm_crossings():
    with open(ROOT / CONFIG, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    return [REFERENCE] + [corner["name"] for corner in corners]


def place(where):
    """A run's place as (corner, condition values), from 'ss_cold vcm=0.5' or 'ss_cold ramp=1e-06'."""
    corner, *conditions = where.split()
    return corner, tuple(float(condition.partition("=")[2]) for condition in conditions)


def read_printed(text, bench):
    """The 'bench place: name=value, ...' lines of signoff sim; a place whose line holds no clean figures maps to that line."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        where, _, summary = line[len(bench) + 1:].partition(": ")
        figures = {}
        for word in summary.split(", "):
            name, _, value = word.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                figures = None
                break
            if not math.isfinite(figures[name]):
                figures = None
                break
        found[place(where)] = figures or summary
    return found


def read_values(path):
    """values.csv of a signoff run, as row name to {place: value}."""
    if not path.exists():
        raise IllrailError(f"{path} was not written")
    table = {}
    with open(path, newline="") as stream:
        for number, entry in enumerate(csv.DictReader(stream), start=2):
            try:
                table.setdefault(entry["row"], {})[place(entry["where"])] = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise IllrailError(f"{path}: line {number} cannot be read: {entry}") from None
    return table


def printed_figure(printed, key, name):
    found = printed.get(key)
    if found is None:
        raise IllrailError("signoff printed no line for this run")
    if isinstance(found, str):
        raise IllrailError(found)
    if name not in found:
        raise IllrailError(f"no {name} was printed")
    return found[name]


def row_figure(values, row, key):
    value = values.get(row, {}).get(key)
    if value is None or not math.isfinite(value):
        raise IllrailError(f"values.csv holds no {row} value")
    return value


def simulate(bench, corners, folder, at=()):
    """Run one bench at every crossing with signoff sim; returns its printed figures and values.csv."""
    out = folder / "rrgm" / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--schematic", "-j", "3",
               "--out", str(out), *(f"--at={condition}" for condition in at)]
    print(f"{bench}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "rrgm").mkdir(parents=True, exist_ok=True)
    (folder / "rrgm" / f"{bench}.log").write_text(done.stdout + done.stderr)
    print(f"{bench}: signoff finished in {time.monotonic() - start:.0f} s with exit code {done.returncode}", flush=True)

    # Exit code 1 is expected, because the gm and slew prediction rows have no value without the prediction.
    # Broken runs are found per crossing instead, from the printed lines and values.csv.
    if done.returncode not in (0, 1):
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        raise IllrailError(f"signoff sim {bench} stopped: {last[0]}")
    return read_printed(done.stdout, bench), read_values(out / "spec" / "values.csv")


def table(corners, header, line):
    """Print one line per crossing; line(corner) gives the text or raises. Returns True if any crossing failed."""
    print(f"{'crossing':{WIDTH}s} {header}")
    failed = False
    for corner in corners:
        try:
            text = line(corner)
        except IllrailError as error:
            text = f"failed: {error}"
            failed = True
        print(f"{corner:{WIDTH}s} {text}", flush=True)
    print(flush=True)
    return failed


def run_gm(corners, folder):
    printed, values = simulate("gm", corners, folder)

    def line(corner):
        levels = [printed_figure(printed, (corner, ()), name)
                  for name in ("gm_vcm0p5_us", "gm_vcm1p65_us", "gm_vcm2p8_us")]
        variation = row_figure(values, "gm_variation", (corner, ()))
        return f"{levels[0]:9.3f} {levels[1]:9.3f} {levels[2]:9.3f} {variation:8.2f}"

    header = f"{'gm 0.5 V':>9s} {'gm 1.65 V':>9s} {'gm 2.8 V':>9s} {'var_pct':>8s}   (uS; var_pct row 20, stretch 10)"
    return table(corners, header, line)


def run_slew(corners, folder):
    printed, values = simulate("slew", corners, folder)

    def line(corner):
        positive = printed_figure(printed, (corner, ()), "slew_pos_vcm1p65_ua")
        negative = printed_figure(printed, (corner, ()), "slew_neg_vcm1p65_ua")
        variation = row_figure(values, "slew_variation", (corner, ()))
        return f"{positive:10.3f} {negative:10.3f} {variation:8.2f}"

    header = f"{'+vd 1.65 V':>10s} {'-vd 1.65 V':>10s} {'var_pct':>8s}   (uA at Vcm 1.65 V; var_pct stretch 5)"
    return table(corners, header, line)


def run_psrr(corners, folder):
    printed, values = simulate("psrr", corners, folder, ["vcm=" + ",".join(f"{level:g}" for level in LEVELS)])

    def line(corner):
        words = []
        for row in ("psrr_10k", "psrr_100k"):
            figures = {level: row_figure(values, row, (corner, (level,))) for level in LEVELS}
            vcm, least = benches.worst_psrr(figures)
            words.append(f"{least:9.2f} {vcm:8.2f}")
        return " ".join(words)

    header = f"{'10 kHz':>9s} {'at Vcm':>8s} {'100 kHz':>9s} {'at Vcm':>8s}   (dB, least over Vcm; row 50 at 10 kHz, stretch 60 at 100 kHz)"
    return table(corners, header, line)


def run_startup(corners, folder):
    printed, _ = simulate("startup", corners, folder, ["ramp=" + ",".join(f"{ramp:g}" for ramp in RAMPS)])

    # The settling time is left out where the reference ends outside its band; the error still shows it.
    def line(corner):
        errors, settles = [], []
        for ramp in RAMPS:
            errors.append(printed_figure(printed, (corner, (ramp,)), "i_err_pct"))
            found = printed.get((corner, (ramp,)))
            settles.append(f"{found['settle_us']:10.2f}" if "settle_us" in found else f"{'-':>10s}")
        return f"{errors[0]:10.4f} {errors[1]:10.4f} {settles[0]} {settles[1]}"

    header = f"{'err 1 us':>10s} {'err 1 ms':>10s} {'settle 1us':>10s} {'settle 1ms':>10s}   (i_err_pct, project row 5; settling in us)"
    return table(corners, header, line)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rrin and rrgm testbenches at the corner crossings, outside CI")
    parser.add_argument("--folder", default="build/crossings", help="run folder, under the project's root")
    args = parser.parse_args(argv)
    folder = ROOT / args.folder

    # rrin on its own testbench
    failed = run_rrin(folder / "rrin")
    print(flush=True)

    # rrgm through signoff sim, one bench at a time
    corners = rrgm_crossings()
    print(f"rrgm: gm, slew, psrr and startup at {len(corners)} crossings of {CONFIG}", flush=True)
    for run in (run_gm, run_slew, run_psrr, run_startup):
        try:
            failed |= run(corners, folder)
        except IllrailError as error:
            print(f"failed: {error}", flush=True)
            failed = True
    print("some runs failed" if failed else "every run gave its values", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
