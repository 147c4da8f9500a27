# Offset budget of rrcomp

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from illrail import kit as kits
from illrail import rrin, tables
from illrail.errors import IllrailError

SECTION = "tt_mm"
CORNER = "tt"
VCM = 1.65
LEVEL = "vcm1p65"
RATIO_LIMITS = (0.75, 1.33)

# parameters that a mismatch term may vary: delvto moves the threshold, mulu0 the current factor
VARIED = {"delvto": "threshold", "mulu0": "beta"}
TERM = re.compile(r"(\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)"
                  r"\s*/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(?:\{([^{}]*)\}|'([^']*)')")


@dataclass(frozen=True)
class Mismatch:
    """Random variation of one device type, per device, in units of one square micron of gate."""
    subckt: str
    threshold_mv_um: float
    beta_pct_um: float
    threshold_name: str
    beta_name: str
    inactive: tuple

    @property
    def pelgrom_vt_mv_um(self):
        """A_VT as Pelgrom defines it, for the difference of two devices."""
        return math.sqrt(2) * self.threshold_mv_um

    @property
    def pelgrom_beta_pct_um(self):
        return math.sqrt(2) * self.beta_pct_um


@dataclass(frozen=True)
class Group:
    name: str
    devices: tuple
    sigma_mv: float
    note: str


@dataclass(frozen=True)
class Budget:
    groups: tuple
    total_mv: float
    dominant: str
    gm_in_us: float
    unit_ua: float
    floor_ua: float
    gain_x: float
    trip_sigma_mv: float
    mismatch: dict


def section_of(path, name):
    match = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M | re.I)
    if match is None:
        raise IllrailError(f"model library {path} has no section {name}")
    return match.group(1)


def section_files(path, name):
    """The files that a library section includes, and its own parameters."""
    body = section_of(path, name)
    parameters, files = {}, []
    for line in body.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".param":
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(words[0]):]):
                parameters[key.lower()] = value
        elif words[0].lower() == ".include":
            target = path.parent / words[1].strip("\"'")
            if not target.exists():
                raise IllrailError(f"model file {target}, included by section {name} of {path}, not found")
            files.append(target)
    return parameters, files


def statements(text):
    """Lines of SPICE with their + continuations joined; comment lines left out."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subckt_body(files, name):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", re.S | re.M | re.I)
    found = [match.group(0) for path in files for match in pattern.finditer(path.read_text())]
    if not found:
        raise IllrailError(f"no model file of section {SECTION} defines {name}")
    if len(found) > 1:
        raise IllrailError(f"{name} is defined {len(found)} times in the files of section {SECTION}")
    return found[0]


def coefficient(files, name):
    pattern = re.compile(rf"^\s*(?:\.param\s+|\+\s*)?{re.escape(name)}\s*=\s*([^\s;]+)", re.M | re.I)
    values = {match.group(1) for path in files for match in pattern.finditer(path.read_text())}
    if not values:
        raise IllrailError(f"mismatch coefficient {name} is not defined in the files of section {SECTION}")
    if len(values) > 1:
        raise IllrailError(f"mismatch coefficient {name} has several values: {', '.join(sorted(values))}")
    text = values.pop()
    try:
        value = float(text)
    except ValueError:
        raise IllrailError(f"mismatch coefficient {name} = {text} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise IllrailError(f"mismatch coefficient {name} = {text} is not a positive number")
    return value


def device_mismatch(files, subckt, factor):
    body = subckt_body(files, subckt)
    # stop at the first model card, whose own parameters carry no mismatch in this kit
    header = re.split(r"^\.model\b", body, maxsplit=1, flags=re.M | re.I)[0]
    found = {}
    for statement in statements(header):
        assignments = ASSIGNMENT.findall(statement)
        read = sum(len(re.findall(r"MC_MM_SWITCH", braced or quoted, re.I)) for _, braced, quoted in assignments)
        if read != len(re.findall(r"MC_MM_SWITCH", statement, re.I)):
            raise IllrailError(f"{subckt}: a mismatch term outside a braced or quoted expression: {statement[:120]}")
        for parameter, braced, quoted in assignments:
            expression = braced or quoted
            switches = len(re.findall(r"MC_MM_SWITCH", expression, re.I))
            if not switches:
                continue
            terms = TERM.findall(expression)
            if len(terms) != switches:
                raise IllrailError(f"{subckt}: the mismatch term of {parameter} does not scale as 1/sqrt(l*w*mult): "
                                   f"{expression[:120]}")
            if parameter.lower() not in VARIED:
                raise IllrailError(f"{subckt}: mismatch on {parameter} is not covered by the budget")
            kind = VARIED[parameter.lower()]
            if kind in found or len(terms) > 1:
                raise IllrailError(f"{subckt}: more than one mismatch term on the {kind}")
            found[kind] = (terms[0], coefficient(files, terms[0]) * factor)

    # mismatch terms that the kit leaves commented out
    inactive = sorted({match.group(1) for line in header.splitlines()
                       for match in [re.match(r"\s*\*\s*\+?\s*(\w+)\s*=", line)]
                       if match and "MC_MM_SWITCH" in line.upper()})
    if "threshold" not in found:
        raise IllrailError(f"{subckt}: no threshold mismatch term found in section {SECTION}")
    threshold_name, threshold = found["threshold"]
    beta_name, beta = found.get("beta", ("", 0.0))
    return Mismatch(subckt, threshold * 1e3, beta * 100, threshold_name, beta_name, tuple(inactive))


def kit_mismatch(kit, section=SECTION):
    """Per-device mismatch of each polarity, read from the kit's library section."""
    path = kit.model_path()
    parameters, files = section_files(path, section)
    if parameters.get("mc_mm_switch") != "1":
        raise IllrailError(f"section {section} of {path} does not set MC_MM_SWITCH=1")
    try:
        factor = float(parameters.get("mismatch_factor", "1"))
    except ValueError:
        raise IllrailError(f"section {section} of {path} sets mismatch_factor to {parameters['mismatch_factor']}") from None
    return {polarity: device_mismatch(files, device.subckt, factor) for polarity, device in kit.devices.items()}


def instance(kit, design, cell, name):
    """Width, length, series count and polarity of a device named in the design file."""
    try:
        section = design[cell]
        rows = section["instances"]
        devices = section["devices"]
    except (KeyError, TypeError):
        raise IllrailError(f"design file has no {cell} section with devices and instances") from None
    exact = [row for row in rows if row.get("name") == name]
    split = [row for row in rows if re.fullmatch(rf"{re.escape(name)}_\d+", str(row.get("name")))]
    if not exact and not split:
        raise IllrailError(f"design file: {cell} has no device {name}")
    chosen = exact or split
    kinds = {row.get("device") for row in chosen}
    if len(kinds) != 1 or None in kinds:
        raise IllrailError(f"design file: {cell} {name} is drawn from {len(kinds)} device entries")
    kind = kinds.pop()
    if kind not in devices:
        raise IllrailError(f"design file: {cell} {name} names device {kind}, which is not listed")
    device = devices[kind]
    try:
        width, length, series = float(device["w"]), float(device["l"]), int(device.get("series", 1))
    except (KeyError, TypeError, ValueError):
        raise IllrailError(f"design file: {cell} {kind} lacks a width or length") from None
    if split and len(split) != series:
        raise IllrailError(f"design file: {cell} {name} has {len(split)} segments but series = {series}")
    polarities = {entry.name: polarity for polarity, entry in kit.devices.items()}
    if device.get("model") not in polarities:
        raise IllrailError(f"design file: {cell} {name} is a {device.get('model')}, not a device of kit {kit.name}")
    return {"name": name, "polarity": polarities[device["model"]], "w": width, "l": length, "series": series}


def sigma_vt_mv(mismatch, device):
    return mismatch[device["polarity"]].threshold_mv_um / math.sqrt(device["w"] * device["l"] * device["series"])


def sigma_beta(mismatch, device):
    return mismatch[device["polarity"]].beta_pct_um / 100 / math.sqrt(device["w"] * device["l"] * device["series"])


def gm_id_at(found, device, current, bias=0.0):
    table = found[device["polarity"]]
    return table.at_current("gm_id", current, device["w"], device["l"] * device["series"], bias)


def gds_at(found, device, current):
    table = found[device["polarity"]]
    return tables.conductance_share(table, current, device["w"], device["l"] * device["series"]) * current


def pair_sigma_mv(mismatch, devices, gains, currents, gm_in):
    """Input-referred sigma of a group: each device's threshold through its gain, and its beta through its current."""
    total = 0.0
    for device, gain, current in zip(devices, gains, currents):
        total += (sigma_vt_mv(mismatch, device) * gain / gm_in) ** 2
        total += (sigma_beta(mismatch, device) * current / gm_in * 1e3) ** 2
    return math.sqrt(total)


def dominant(groups):
    """The group with the greatest sigma; the first of equals."""
    if not groups:
        raise IllrailError("no groups to compare")
    best = groups[0]
    for group in groups[1:]:
        if group.sigma_mv > best.sigma_mv:
            best = group
    return best.name


def budget(kit, design, table_folder, corner=CORNER):
    """Contribution of each device group to the input offset at Vcm 1.65 V, and the total."""
    mismatch = kit_mismatch(kit)
    found = {polarity: tables.Table.load(table_folder, polarity, corner) for polarity in kit.devices}
    try:
        vdd = float(design["vdd"])
        point = design["rrgm"]["corners"][corner]
        unit, floor = float(point["unit_ua"]) * 1e-6, float(point["floor_ua"]) * 1e-6
        starve = float(design["rrcomp"]["starve_current"]) * unit
    except (KeyError, TypeError, ValueError) as error:
        raise IllrailError(f"design file lacks the operating point at {corner} ({error!r})") from None

    def get(cell, *names):
        return [instance(kit, design, cell, name) for name in names]

    # signal pairs at I/2 each
    signal_n, signal_p = get("rrin", "MN1", "MN2"), get("rrin", "MP1", "MP2")
    diversion = get("rrin", "MN3", "MN4", "MP3", "MP4")
    auxiliary = get("rrin", "MN5", "MN6", "MP5", "MP6")
    for pair in (signal_n, signal_p):
        if {(device["w"], device["l"], device["series"]) for device in pair} != {(pair[0]["w"], pair[0]["l"], pair[0]["series"])}:
            raise IllrailError(f"{pair[0]['name']} and {pair[1]['name']} are drawn at different sizes, "
                               f"so the pair's gm cannot be taken from the sizing's input device")
    gm_in, n_side, p_side = rrin.gm(design, {("n", corner): found["n"], ("p", corner): found["p"]}, corner, VCM, vdd, unit)
    if not (n_side["active"] and p_side["active"]):
        raise IllrailError(f"at {corner}, Vcm = {VCM:g} V only one signal pair keeps its tail, so this budget does not apply")
    gm_n, gm_p = 2 * [n_side["gm_us"] * 1e-6], 2 * [p_side["gm_us"] * 1e-6]
    gm_in *= 1e-6

    # summer devices at 2I + d, cascodes at 1.5I + d
    fold, mirror = get("rrgm", "MSP1", "MSP2"), get("rrgm", "MSN1", "MSN2")
    cascode_p, cascode_n = get("rrgm", "MCP1", "MCP2"), get("rrgm", "MCN1", "MCN2")
    summer, cascode = 2 * unit + floor, 1.5 * unit + floor
    gm_fold = [gm_id_at(found, device, summer) * summer for device in fold]
    gm_mirror = [gm_id_at(found, device, summer) * summer for device in mirror]
    node_p = [gds_at(found, source, summer) + gds_at(found, pair, unit / 2) for source, pair in zip(fold, signal_n)]
    node_n = [gds_at(found, source, summer) + gds_at(found, pair, unit / 2) for source, pair in zip(mirror, signal_p)]

    # a cascode's beta error moves its Vgs by (dbeta/beta) ID/gm, which the node conductance divides like a threshold
    gm_cascode_p = [gm_id_at(found, device, cascode) * cascode for device in cascode_p]
    gm_cascode_n = [gm_id_at(found, device, cascode) * cascode for device in cascode_n]
    beta_p = [cascode * node / gm for node, gm in zip(node_p, gm_cascode_p)]
    beta_n = [cascode * node / gm for node, gm in zip(node_n, gm_cascode_n)]

    # gain from vd to x through the cascoded output, without the body effect of the cascodes
    out_p = gds_at(found, cascode_p[1], cascode) * node_p[1] / gm_cascode_p[1]
    out_n = gds_at(found, cascode_n[1], cascode) * node_n[1] / gm_cascode_n[1]
    gain = gm_in / (out_p + out_n)

    # trip point of the starved inverter: MD2 carries I_s from MD7, MD1 counted at full weight
    md1, md2, md7 = get("rrcomp", "MD1", "MD2", "MD7")
    weight = gm_id_at(found, md7, starve) / gm_id_at(found, md2, starve)
    trip = math.sqrt(sigma_vt_mv(mismatch, md1) ** 2 + sigma_vt_mv(mismatch, md2) ** 2 +
                     (sigma_vt_mv(mismatch, md7) * weight) ** 2 +
                     (sigma_beta(mismatch, md7) * 1e3 / gm_id_at(found, md2, starve)) ** 2)

    pairs = len(signal_n) * [unit / 2]
    groups = [
        Group("n signal pair", ("MN1", "MN2"), pair_sigma_mv(mismatch, signal_n, gm_n, pairs, gm_in),
              "gm at I/2 over Gm"),
        Group("p signal pair", ("MP1", "MP2"), pair_sigma_mv(mismatch, signal_p, gm_p, pairs, gm_in),
              "gm at I/2 over Gm"),
        Group("folding sources", ("MSP1", "MSP2"), pair_sigma_mv(mismatch, fold, gm_fold, 2 * [summer], gm_in),
              "gm at 2I + d over Gm"),
        Group("mirror", ("MSN1", "MSN2"), pair_sigma_mv(mismatch, mirror, gm_mirror, 2 * [summer], gm_in),
              "gm at 2I + d over Gm"),
        Group("p cascodes", ("MCP1", "MCP2"), pair_sigma_mv(mismatch, cascode_p, node_p, beta_p, gm_in),
              "conductance of the folding node over Gm"),
        Group("n cascodes", ("MCN1", "MCN2"), pair_sigma_mv(mismatch, cascode_n, node_n, beta_n, gm_in),
              "conductance of the mirror node over Gm"),
        Group("comparator", ("MD1", "MD2", "MD7"), trip / gain, "trip point of x over the gain from vd to x"),
        Group("diversion pairs", tuple(device["name"] for device in diversion), 0.0,
              "shared drain, cancels to first order"),
        Group("auxiliary pairs", tuple(device["name"] for device in auxiliary), 0.0, "off at Vcm 1.65 V"),
    ]
    total = math.sqrt(sum(group.sigma_mv ** 2 for group in groups))
    return Budget(tuple(groups), total, dominant(groups), gm_in * 1e6, unit * 1e6, floor * 1e6, gain, trip, mismatch)


def read_record(path, level=LEVEL):
    """The simulated sigma at one level from the committed record of the mismatch run."""
    data = kits.read_configuration(path, f"simulated offset record {path}, which the 60-sample run writes,")
    if level not in data or not isinstance(data[level], dict):
        raise IllrailError(f"simulated offset record {path} has no table [{level}]")
    entry = data[level]
    missing = [key for key in ("samples", "sigma_mv", "mean_mv", "run") if key not in entry]
    if missing:
        raise IllrailError(f"simulated offset record {path} [{level}] lacks {', '.join(missing)}")
    samples, sigma, mean, run = entry["samples"], entry["sigma_mv"], entry["mean_mv"], entry["run"]
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise IllrailError(f"simulated offset record {path} [{level}]: samples = {samples!r} is not a count of 2 or more")
    for key, value in (("sigma_mv", sigma), ("mean_mv", mean)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise IllrailError(f"simulated offset record {path} [{level}]: {key} = {value!r} is not a number")
    if not sigma > 0:
        raise IllrailError(f"simulated offset record {path} [{level}]: sigma_mv = {sigma!r} is not positive")
    if not isinstance(run, str) or not run.strip():
        raise IllrailError(f"simulated offset record {path} [{level}]: run does not name the run")
    return {"samples": samples, "sigma_mv": float(sigma), "mean_mv": float(mean), "run": run}


def compare(total_mv, simulated_mv, limits=RATIO_LIMITS):
    """The ratio of the budget to the simulated sigma, refused outside the limits."""
    if not simulated_mv > 0 or not total_mv > 0:
        raise IllrailError(f"cannot compare a budget of {total_mv:g} mV with a simulated sigma of {simulated_mv:g} mV")
    ratio = total_mv / simulated_mv
    if not limits[0] <= ratio <= limits[1]:
        raise IllrailError(f"the budget of {total_mv:.3f} mV is {ratio:.3f} times the simulated sigma of "
                           f"{simulated_mv:.3f} mV, outside {limits[0]:g} to {limits[1]:g}")
    return ratio


def report(result):
    lines = []
    for polarity, entry in result.mismatch.items():
        lines.append(f"kit: {entry.subckt}: {entry.threshold_name} = {entry.threshold_mv_um:.2f} mV um per device, "
                     f"A_VT = {entry.pelgrom_vt_mv_um:.2f} mV um, A_beta = {entry.pelgrom_beta_pct_um:.2f} % um"
                     + (f" (commented out: {', '.join(entry.inactive)})" if entry.inactive else ""))
    lines.append(f"point: I = {result.unit_ua:.4f} uA, d = {result.floor_ua:.4f} uA, Gm = {result.gm_in_us:.3f} uS, "
                 f"gain vd to x = {result.gain_x:.3g}, trip sigma at x = {result.trip_sigma_mv:.2f} mV")
    for group in result.groups:
        lines.append(f"group: {group.name:16s} {' '.join(group.devices):20s} {group.sigma_mv:8.4f} mV  ({group.note})")
    lines.append(f"total: {result.total_mv:.3f} mV, dominant: {result.dominant}")
    return "\n".join(lines)


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m illrail.offset_budget",
                                  description="Input-referred offset sigma of rrcomp at Vcm 1.65 V from the kit's mismatch.")
    top.add_argument("--kit", default="sky130")
    top.add_argument("--design", help="design file (default: designs/KIT/rrcomp.json)")
    top.add_argument("--tables", help="device table folder (default: build/tables/KIT)")
    args = top.parse_args(argv)
    try:
        kit = kits.get(args.kit)
        path = Path(args.design or Path("designs") / kit.name / f"{kit.design}.json")
        if not path.exists():
            raise IllrailError(f"design file {path} not found")
        try:
            design = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise IllrailError(f"design file {path} is garbled: {error}") from None
        result = budget(kit, design, Path(args.tables or Path("build") / "tables" / kit.name))
    except IllrailError as failure:
        print(f"offset budget: {failure}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
