# rrin, rrgm and rrcomp testbenches at the corner crossings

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
LIMITS = "signoff/rrcomp_sky130.limits.toml"
ROW_FILES = (LIMITS, "signoff/rrcomp_sky130.toml")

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

# decision levels, with the top one set below each crossing's own supply
DECISION_LEVELS = (0.05, 0.5, 1.65, 2.8)
RAIL_GAP = 0.05
CLAMP_FIGURES = ("pm_positive_deg", "pm_negative_deg", "f_unity_positive_mhz", "f_unity_negative_mhz",
                 "gain_positive_db", "gain_negative_db")

# figure, row it is judged by (None for a figure shown beside the rows), digits, unit, heading
TRIP_COLUMNS = (("trip_v", "trip_point", 3, "V", "trip"), ("md1_margin_mv", "trip_md1_room", 1, "mV", "MD1 room"),
                ("md2_margin_mv", "trip_md2_room", 1, "mV", "MD2 room"), ("md7_margin_mv", "trip_md7_room", 1, "mV", "MD7 room"),
                ("y_low_v", None, 3, "V", "y low"), ("y_high_v", None, 3, "V", "y high"))
RECOVERY_COLUMNS = (("delay_vcm0p5_ns", "recovery_vcm0p5", 1, "ns", "0.5 V"),
                    ("delay_vcm1p65_ns", "recovery_vcm1p65", 1, "ns", "1.65 V"),
                    ("delay_vcm2p8_ns", "recovery_vcm2p8", 1, "ns", "2.8 V"),
                    ("spread_pct", "recovery_spread", 1, "%", "spread"),
                    ("min_headroom_mv", "min_headroom", 1, "mV", "headroom"))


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


def simulate(bench, corners, folder, at=(), cell="rrgm", label=None):
    """Run one bench at every crossing with signoff sim; returns its printed figures and values.csv."""
    label = label or bench
    out = folder / cell / label
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--schematic", "-j", "2",
               "--out", str(out), *(f"--at={condition}" for condition in at)]
    print(f"{label}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / cell).mkdir(parents=True, exist_ok=True)
    (folder / cell / f"{label}.log").write_text(done.stdout + done.stderr)
    print(f"{label}: signoff finished in {time.monotonic() - start:.0f} s with exit code {done.returncode}", flush=True)

    # Exit code 1 is expected, because the gm and slew prediction rows have no value without the prediction,
    # and because a missed row also ends in 1. Broken runs are found per crossing instead, from the printed
    # lines and values.csv.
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


def supplies():
    """Supply of every corner, locked or crossing, by name."""
    found = {}
    for name in (LIMITS, CONFIG):
        with open(ROOT / name, "rb") as stream:
            for corner in tomllib.load(stream).get("corner", []):
                found[corner["name"]] = float(corner["vdd"])
    return found


def decision_levels(vdd):
    return DECISION_LEVELS + (round(vdd - RAIL_GAP, 3),)


def read_rows(names, files=None):
    """The [[spec]] entry of each named row, from the locked limits and the project's own rows."""
    files = files or [ROOT / name for name in ROW_FILES]
    found = {}
    for path in files:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise IllrailError(f"{path} cannot be read: {error}") from None
        for spec in data.get("spec", []):
            if spec.get("name") in names:
                found[spec["name"]] = spec
    missing = [name for name in names if name not in found]
    if missing:
        raise IllrailError(f"no row {', '.join(missing)} in {', '.join(str(path) for path in files)}")
    return found


def row_limits(names, files=None):
    """(min, max) of each named row."""
    return {name: (spec.get("min"), spec.get("max")) for name, spec in read_rows(names, files).items()}


def stretch_rows(names, files=None):
    """The named rows that are printed but gate nothing."""
    return {name for name, spec in read_rows(names, files).items() if spec.get("stretch", False)}


def meets(limits, value):
    low, high = limits
    return (low is None or value >= low) and (high is None or value <= high)


def decision_line(printed, corner, levels, limits):
    """Correct flag and both delays at each level, then the rows missed."""
    words, missed = [], []
    for level in levels:
        key = (corner, (level,))
        correct = printed_figure(printed, key, "correct")
        fall = printed_figure(printed, key, "delay_fall_ns")
        rise = printed_figure(printed, key, "delay_rise_ns")
        words.append(f"{correct:3.0f} {fall:6.1f} {rise:6.1f}")
        if not meets(limits["decision"], correct):
            missed.append(f"decision at {level:g} V")
        edges = printed_figure(printed, key, "false_edges")
        if not meets(limits["no_false_edge"], edges):
            missed.append(f"no_false_edge {edges:.0f} at {level:g} V")

    return " ".join(words) + "  " + (", ".join(missed) or "none")


def clamp_line(printed, corner, limits):
    values = [printed_figure(printed, (corner, ()), name) for name in CLAMP_FIGURES]
    least = printed_figure(printed, (corner, ()), "pm_deg")
    missed = "none" if meets(limits["clamp_pm"], least) else f"clamp_pm {least:.1f} degrees"
    return f"{values[0]:7.1f} {values[1]:7.1f} {values[2]:8.2f} {values[3]:8.2f} {values[4]:6.1f} {values[5]:6.1f}  {missed}"


def figure_line(printed, corner, columns, limits, stretch=()):
    """One crossing's figures in columns, then the rows they miss."""
    words, missed = [], []
    for figure, row, digits, unit, _ in columns:
        value = printed_figure(printed, (corner, ()), figure)
        words.append(f"{value:9.{digits}f}")
        if row is not None and not meets(limits[row], value):
            missed.append(f"{row} {value:.{digits}f} {unit}" + (" (stretch)" if row in stretch else ""))
    return " ".join(words) + "  " + (", ".join(missed) or "none")


def figure_header(columns, limits, stretch=()):
    headings = " ".join(f"{heading:>9s}" for *_, heading in columns)
    rows = [f"{row}{' (stretch)' if row in stretch else ''} {bounds(limits[row])} {unit}"
            for _, row, _, unit, _ in columns if row is not None]
    units = ", ".join(f"{heading} in {unit}" for _, _, _, unit, heading in columns)
    return f"{headings}  misses   ({units}; {'; '.join(rows)})"


def bounds(limits):
    low, high = limits
    words = []
    if low is not None:
        words.append(f"at least {low:g}")
    if high is not None:
        words.append(f"at most {high:g}")
    return " and ".join(words)


def run_decision(corners, folder):
    limits = row_limits(["decision", "no_false_edge"])
    supply = supplies()

    # one signoff run per supply, since the top level sits below each supply
    printed = {}
    for vdd in sorted({supply[corner] for corner in corners}, reverse=True):
        group = [corner for corner in corners if supply[corner] == vdd]
        at = ["vcm=" + ",".join(f"{level:g}" for level in decision_levels(vdd))]
        found, _ = simulate("decision", group, folder, at, cell="rrcomp", label=f"decision_{vdd:g}v".replace(".", "p"))
        printed.update(found)

    labels = [f"{level:g} V" for level in DECISION_LEVELS] + [f"VDD-{RAIL_GAP:g} V"]
    header = (" ".join(f"{label:>17s}" for label in labels) + "  misses   (per level: correct, fall and rise delay in ns; "
              f"decision {bounds(limits['decision'])}, no_false_edge {bounds(limits['no_false_edge'])}; the recovery "
              f"rows are judged on the recovery bench below)")
    return table(corners, header, lambda corner: decision_line(printed, corner, decision_levels(supply[corner]), limits))


def run_clamp(corners, folder):
    limits = row_limits(["clamp_pm"])
    printed, _ = simulate("clamp", corners, folder, cell="rrcomp")
    header = (f"{'pm +40':>7s} {'pm -40':>7s} {'fu +40':>8s} {'fu -40':>8s} {'T0 +40':>6s} {'T0 -40':>6s}  misses   "
              f"(degrees, MHz, dB at vd of +40 and -40 mV; clamp_pm {bounds(limits['clamp_pm'])} degrees)")
    return table(corners, header, lambda corner: clamp_line(printed, corner, limits))


def run_trip(corners, folder):
    names = [row for _, row, *_ in TRIP_COLUMNS if row is not None]
    limits = row_limits(names)
    printed, _ = simulate("trip", corners, folder, cell="rrcomp")
    return table(corners, figure_header(TRIP_COLUMNS, limits),
                 lambda corner: figure_line(printed, corner, TRIP_COLUMNS, limits))


def run_recovery(corners, folder):
    names = [row for _, row, *_ in RECOVERY_COLUMNS if row is not None]
    limits, stretch = row_limits(names), stretch_rows(names)
    printed, _ = simulate("recovery", corners, folder, cell="rrcomp")
    return table(corners, figure_header(RECOVERY_COLUMNS, limits, stretch),
                 lambda corner: figure_line(printed, corner, RECOVERY_COLUMNS, limits, stretch))


def main(argv=None):
    parser = argparse.ArgumentParser(description="rrin, rrgm and rrcomp testbenches at the corner crossings, outside CI")
    parser.add_argument("--folder", default="build/crossings", help="run folder, under the project's root")
    parser.add_argument("--cells", default="rrin,rrgm,rrcomp", help="cells to run, comma-separated")
    args = parser.parse_args(argv)
    folder = ROOT / args.folder
    cells = args.cells.split(",")
    unknown = sorted(set(cells) - {"rrin", "rrgm", "rrcomp"})
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}")
    failed = False

    # rrin on its own testbench
    if "rrin" in cells:
        failed |= run_rrin(folder / "rrin")
        print(flush=True)

    # rrgm and rrcomp through signoff sim, one bench at a time
    corners = rrgm_crossings()
    groups = {"rrgm": ("gm, slew, psrr and startup", (run_gm, run_slew, run_psrr, run_startup)),
              "rrcomp": ("decision, clamp, trip and recovery", (run_decision, run_clamp, run_trip, run_recovery))}
    for cell, (names, runs) in groups.items():
        if cell not in cells:
            continue
        print(f"{cell}: {names} at {len(corners)} crossings of {CONFIG}", flush=True)
        for run in runs:
            try:
                failed |= run(corners, folder)
            except IllrailError as error:
                print(f"failed: {error}", flush=True)
                failed = True
    print("some runs failed" if failed else "every run gave its values", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
