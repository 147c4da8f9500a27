# Transconductor rrgm

import math

from scipy import optimize

from illrail import ratio as ratios
from illrail import rrin
from illrail.errors import IllrailError
from illrail.sizing import check_bins, draw, snap, thermal_voltage

PORTS = ["vdd", "vss", "inp", "inn", "out", "biasn", "biasp"]
INPUT_NETS = ["vdd", "vss", "inp", "inn", "fp1", "fp2", "fn1", "fn2", "biasn", "biasp"]

# name, device, drain, gate, source, body
SUMMER = [
    ("MSP1", "fold", "fp1", "biasp", "vdd", "vdd"),
    ("MSP2", "fold", "fp2", "biasp", "vdd", "vdd"),
    ("MCP1", "cascode_p", "md", "bias1", "fp1", "vdd"),
    ("MCP2", "cascode_p", "out", "bias1", "fp2", "vdd"),
    ("MCN1", "cascode_n", "md", "bias2", "fn1", "vss"),
    ("MCN2", "cascode_n", "out", "bias2", "fn2", "vss"),
    ("MSN1", "mirror", "fn1", "md", "vss", "vss"),
    ("MSN2", "mirror", "fn2", "md", "vss", "vss"),
]
REFERENCE = [
    ("MR1", "reference_n", "nr", "nr", "vss", "vss"),
    ("MR3", "tail_p", "biasp", "biasp", "vdd", "vdd"),
    ("MR4", "tail_p", "nr", "biasp", "vdd", "vdd"),
    ("MSU1", "startup_pull", "biasp", "su", "vss", "vss"),
    ("MSU2", "startup_p", "su", "bias2", "biasp", "vdd"),
    ("MSU3", "startup_sink", "su", "nr", "vss", "vss"),
]
BIAS = [
    ("MFN", "tail_p", "biasn", "biasp", "vdd", "vdd"),
    ("MBN", "tail_n", "biasn", "biasn", "vss", "vss"),
    ("MF2", "feed2", "bias2", "biasp", "vdd", "vdd"),
    ("MB4", "bias2_top", "bias2", "bias2", "nb1", "vss"),
    ("MB1", "bias2_bottom", "nb1", "nb1", "vss", "vss"),
    ("MF1", "feed1", "bias1", "biasn", "vss", "vss"),
    ("MB12", "bias1_diode", "bias1", "bias1", "vdd", "vdd"),
]
TABLE_I = {"MB1": ("Ws(n)/2", 1 / 2), "MB4": ("Wc(n)/18", 1 / 18), "MB12": ("Wc(p)/12", 1 / 12)}


def nearest(table, length):
    """The table length closest to a drawn channel, whose density curve stands in for it."""
    return min(table.lengths, key=lambda value: abs(value - length))


def device(kit, polarity, width, length, current, table, series=1):
    total = length * series
    density = current / (width / total)
    entry = {"model": kit.device(polarity).name, "w": width, "l": length, "units": 1, "series": series,
             "current_ua": round(current * 1e6, 4),
             "gm_id": round(table.at_density("gm_id", density, nearest(table, total)), 3),
             "vdsat_v": round(table.at_density("vdsat", density, nearest(table, total)), 3)}
    entry["area_um2"] = round(width * length * series, 2)
    return entry


def mos_rows(name, kind, drain, gate, source, body, series):
    """One row per device, with a series stack chained through its own nets."""
    if series == 1:
        return [{"name": name, "kind": "mos", "device": kind, "nets": [drain, gate, source, body]}]
    nets = [drain] + [f"{name.lower()}_{index}" for index in range(1, series)] + [source]
    return [{"name": f"{name}_{index + 1}", "kind": "mos", "device": kind, "nets": [nets[index], gate, nets[index + 1], body]}
            for index in range(series)]


def vgs_at(table, current, width, length, bias=0.0):
    return table.at_density("vgs", current / (width / length), nearest(table, length), bias)


def vdsat_at(table, current, width, length, bias=0.0):
    return table.at_density("vdsat", current / (width / length), nearest(table, length), bias)


def upper_bound(table, mirror, cascode, source_current, cascode_current):
    """Highest Bias2 at which MCN1 stays saturated: md less fn1 equal to its Vdsat."""
    md = vgs_at(table, source_current, mirror["w"], mirror["l"])
    fn = md
    for _ in range(20):
        fn = md - vdsat_at(table, cascode_current, cascode["w"], cascode["l"], max(fn, 0.0))
    return fn + vgs_at(table, cascode_current, cascode["w"], cascode["l"], max(fn, 0.0))


def lower_bound(table, mirror, cascode, source_current, cascode_current):
    """Lowest Bias2 at which a mirror source stays saturated: fn equal to its Vdsat."""
    fn = vdsat_at(table, source_current, mirror["w"], mirror["l"])
    return fn + vgs_at(table, cascode_current, cascode["w"], cascode["l"], fn)


def mirror_states(unit, floor):
    """(mirror source current, cascode current) at the extremes of the input, diode side and output side."""
    diode = [(floor, floor), (2 * unit + floor, 2 * unit + floor), (4 * unit + floor, 2 * unit + floor)]
    output = [(4 * unit + floor, 4 * unit + floor), (2 * unit + floor, floor)]
    return diode, output


def window(table, mirror, cascode, unit, floor):
    """The Bias2 window solved from the tables over the mirror range that the floor sets."""
    diode, output = mirror_states(unit, floor)
    upper = min(upper_bound(table, mirror, cascode, *state) for state in diode)
    lower = max(lower_bound(table, mirror, cascode, *state) for state in diode + output)
    return lower, upper


def open_window(table, mirror, cascode, unit, floor, corner):
    """The Bias2 window, refused when it is closed."""
    lower, upper = window(table, mirror, cascode, unit, floor)
    if upper - lower <= 0:
        raise IllrailError(f"the Bias2 window is closed at {corner}: {lower:.3f} to {upper:.3f} V "
                           f"for a mirror range of {(4 * unit + floor) / floor:.0f}:1")
    return lower, upper


def square_law_window(mirror_law, cascode_law, mirror, cascode, unit, floor):
    """Inequalities (1) and (2) with square-law devices, from (uCox, Vt) of the mirror source and of the cascode."""
    (mobility_s, threshold_s), (mobility_c, threshold_c) = mirror_law, cascode_law
    beta_s = mobility_s * mirror["w"] / mirror["l"]
    beta_c = mobility_c * cascode["w"] / cascode["l"]
    most = 4 * unit + floor
    upper = threshold_s + math.sqrt(2 * floor / beta_s) + threshold_c
    lower = threshold_c + math.sqrt(2 * most / beta_c) + math.sqrt(2 * most / beta_s)
    return lower, upper


def bias2_level(table, bottom, top, current):
    """Bias2 from the stack of MB1 and MB4, each diode-connected."""
    node = vgs_at(table, current, bottom["w"], bottom["l"])
    return node + vgs_at(table, current, top["w"], top["l"] * top["series"], node)


def bias1_level(table, diode, current, vdd):
    return vdd - vgs_at(table, current, diode["w"], diode["l"] * diode["series"])


def bias1_window(tables, design, cells, unit, floor, vdd):
    """Bias1 bounds: the folding source saturated at 2I + d, and MN1 saturated with inp at vdd."""
    table_n, table_p = tables
    fold, cascode = cells["fold"], cells["cascode_p"]
    most = 2 * unit + floor
    drop = vdsat_at(table_p, most, fold["w"], fold["l"])
    upper = vdd - drop - vgs_at(table_p, most, cascode["w"], cascode["l"], drop)

    # input headroom with one n signal device at I and vcm at vdd
    device = design["rrin"]["devices"]["input_n"]
    source, bias, _ = rrin.operating_point(table_n, "n", unit / (device["w"] / device["l"]), device["l"], vdd, vdd)
    lowest = source + table_n.at_density("vdsat", unit / (device["w"] / device["l"]), device["l"], bias)
    lower = lowest - vgs_at(table_p, floor, cascode["w"], cascode["l"], vdd - lowest)
    return lower, upper


def reference_current(table, reference, units, resistance, guess):
    """Current of the beta multiplier: Vgs(MR1) = Vgs(MR2) + I R, with MR2 of K units and its body at vss."""
    width, length = reference["w"], reference["l"]

    def loop(current):
        drop = current * resistance
        return vgs_at(table, current, width, length) - vgs_at(table, current, units * width, length, drop) - drop

    low, high = guess / 20, guess * 20
    if not loop(low) > 0 > loop(high):
        raise IllrailError(f"the reference loop has no solution between {low * 1e6:.3g} and {high * 1e6:.3g} uA")
    return optimize.brentq(loop, low, high, xtol=1e-13)


def weak_reference_current(table, reference, units, resistance, temp):
    """n UT ln(K) / R, with n from the weak-inversion peak of gm/ID."""
    slope_factor = 1.0 / (thermal_voltage(temp) * table.plateau(reference["l"]))
    return slope_factor * thermal_voltage(temp) * math.log(units) / resistance


def startup_current(tables, cells, current, vdd):
    """Current left in MSU2 once the reference runs, with Bias2 holding its gate near its source."""
    table_n, table_p = tables
    biasp = vdd - vgs_at(table_p, current, cells["tail_p"]["w"], cells["tail_p"]["l"])
    bias2 = bias2_level(table_n, cells["bias2_bottom"], cells["bias2_top"], current * cells["feed2"]["current_ua"]
                        / cells["tail_p"]["current_ua"])
    device = cells["startup_p"]
    drive = biasp - bias2
    length = nearest(table_p, device["l"])

    # below the table's rising range the current is bounded by the range's first point
    body = vdd - biasp
    starts = [float(table_p.vgs[table_p._rising(length, bias)[0]]) for bias in table_p.body_biases]
    bound = max(drive, max(starts) + 0.01)
    return table_p.density_at_vgs(bound, length, body) * device["w"] / device["l"], drive


def drawn_diode(kit, table, name, vgs, bias, current, length):
    """A diode-connected device for a gate voltage, looked up at the channel that it is finally drawn with."""
    total = length
    for _ in range(5):
        density = table.density_at_vgs(vgs, nearest(table, total), bias)
        width, drawn, series = draw(kit, name, current / density, length)
        if nearest(table, drawn * series) == nearest(table, total):
            return width, drawn, series
        total = drawn * series
    raise IllrailError(f"{name}: the drawn channel does not settle on one table length")


def size(kit, targets, found, resistors, corners, nominal, design):
    settings = targets["rrgm"]
    unit = targets["unit_current_ua"] * 1e-6
    floor = settings["fold_floor"] * unit
    table_n, table_p = found[("n", nominal.name)], found[("p", nominal.name)]
    tail_n, tail_p = design["rrin"]["devices"]["source_n"], design["rrin"]["devices"]["source_p"]
    cells = {}
    notes = []

    # tail copies, shared by the reference, biasn and the folding sources
    cells["tail_p"] = dict(tail_p, series=1)
    cells["tail_n"] = dict(tail_n, series=1)
    fold_width = snap(tail_p["w"] * (2 * unit + floor) / unit, kit.grid)
    cells["fold"] = device(kit, "p", fold_width, tail_p["l"], 2 * unit + floor, table_p)

    # mirror sources near the area target at the gm/ID target, at 2I + d
    density = lambda length: table_n.density_for_gm_id(settings["mirror_gm_id"], length)
    length = min(table_n.lengths, key=lambda value: abs((2 * unit + floor) / density(value) * value * value
                                                        - settings["mirror_area_um2"]))
    width = snap((2 * unit + floor) / density(length) * length, kit.grid)
    cells["mirror"] = device(kit, "n", max(width, kit.min_width), length, 2 * unit + floor, table_n)

    # cascodes at their greatest currents
    cascode_length = settings["cascode_length_um"]
    for polarity, most, table in (("n", 4 * unit + floor, table_n), ("p", 2 * unit + floor, table_p)):
        density = table.density_for_gm_id(settings["cascode_gm_id"], cascode_length)
        width, length, series = draw(kit, f"cascode_{polarity}", most / density / cascode_length, cascode_length)
        cells[f"cascode_{polarity}"] = device(kit, polarity, width, length, most, table, series)

    # reference devices in moderate inversion, and the resistor that gives the unit current at tt
    units = int(settings["reference_k"])
    reference_length = settings["reference_length_um"]
    target = settings["reference_gm_id_share"] * table_n.plateau(reference_length)
    density = table_n.density_for_gm_id(target, reference_length)
    width = snap(unit / density * reference_length, kit.grid)
    cells["reference_n"] = device(kit, "n", width, reference_length, unit, table_n)
    first, drop = vgs_at(table_n, unit, width, reference_length), 0.0
    for _ in range(30):
        drop = first - vgs_at(table_n, unit, units * width, reference_length, drop)
    resistor = _segments(kit, resistors, nominal.name, drop / unit, settings["resistor_segment_um"])

    # start-up: MSU1 pulls biasp down until Bias2 turns MSU2 off, and MSU3 then holds su low
    width, length = settings["startup_width_um"], settings["startup_length_um"]
    for name, polarity, channel in (("startup_pull", "n", length), ("startup_p", "p", length),
                                    ("startup_sink", "n", reference_length)):
        check_bins(kit, name, width, channel)
        cells[name] = {"model": kit.device(polarity).name, "w": width, "l": channel, "units": 1, "series": 1,
                       "current_ua": 0.0, "area_um2": round(width * channel, 2)}

    # Bias2: MB1 at the mirror's density at d, MB4 on top for a level just under the upper bound
    bias2_current = floor / 2
    cells["feed2"] = device(kit, "p", snap(tail_p["w"] * bias2_current / unit, kit.grid), tail_p["l"], bias2_current, table_p)
    mirror, cascode = cells["mirror"], cells["cascode_n"]
    bottom_width = snap(mirror["w"] * bias2_current / floor, kit.grid)
    cells["bias2_bottom"] = device(kit, "n", bottom_width, mirror["l"], bias2_current, table_n)
    lower, upper = open_window(table_n, mirror, cascode, unit, floor, nominal.name)
    level = upper - settings["bias2_margin_v"]
    if level <= lower:
        raise IllrailError(f"Bias2 margin of {settings['bias2_margin_v']:g} V leaves no room in the window "
                           f"{lower:.3f} to {upper:.3f} V at {nominal.name}")
    node = vgs_at(table_n, bias2_current, bottom_width, mirror["l"])
    width, length, series = drawn_diode(kit, table_n, "bias2_top", level - node, node, bias2_current, cascode_length)
    cells["bias2_top"] = device(kit, "n", width, length, bias2_current, table_n, series)

    # Bias1: MB12 sets the p cascode gate just under its upper bound
    bias1_current = settings["bias1_current"] * unit
    cells["feed1"] = device(kit, "n", snap(tail_n["w"] * bias1_current / unit, kit.grid), tail_n["l"], bias1_current, table_n)
    lower1, upper1 = bias1_window((table_n, table_p), design, cells, unit, floor, kit.vdd)
    level1 = upper1 - settings["bias1_margin_v"]
    if level1 <= lower1:
        raise IllrailError(f"Bias1 margin of {settings['bias1_margin_v']:g} V leaves no room in the window "
                           f"{lower1:.3f} to {upper1:.3f} V at {nominal.name}")
    width, length, series = drawn_diode(kit, table_p, "bias1_diode", kit.vdd - level1, 0.0, bias1_current, cascode_length)
    cells["bias1_diode"] = device(kit, "p", width, length, bias1_current, table_p, series)

    # Table I ratios beside the drawn ones
    table_i = _table_i(found, nominal, cells, unit, floor, settings)

    # windows and levels at every corner, at the corner's own reference current
    checks = {}
    for corner in corners:
        corner_n, corner_p = found[("n", corner.name)], found[("p", corner.name)]
        current = reference_current(corner_n, cells["reference_n"], units, resistor["ohm"][corner.name], unit)
        lower, upper = open_window(corner_n, mirror, cascode, current, current * settings["fold_floor"], corner.name)
        level = bias2_level(corner_n, cells["bias2_bottom"], cells["bias2_top"], current * settings["fold_floor"] / 2)
        law = square_law_window(ratios.square_law(corner_n, mirror["l"]), ratios.square_law(corner_n, cascode_length),
                                mirror, cascode, current, current * settings["fold_floor"])
        lower1, upper1 = bias1_window((corner_n, corner_p), design, cells, current, current * settings["fold_floor"], kit.vdd)
        level1 = bias1_level(corner_p, cells["bias1_diode"], current * settings["bias1_current"], kit.vdd)
        leak, across = startup_current((corner_n, corner_p), cells, current, kit.vdd)
        entry = {"i_ref_ua": round(current * 1e6, 4), "bias2_lower_v": round(lower, 3), "bias2_upper_v": round(upper, 3),
                 "bias2_window_mv": round((upper - lower) * 1e3, 1), "bias2_v": round(level, 3),
                 "bias2_square_law_v": [round(law[0], 3), round(law[1], 3)],
                 "bias1_lower_v": round(lower1, 3), "bias1_upper_v": round(upper1, 3), "bias1_v": round(level1, 3),
                 "startup_drive_v": round(across, 3), "startup_current_na": round(float(leak) * 1e9, 4)}
        if not lower <= level <= upper:
            notes.append(f"Bias2 of {level:.3f} V lies outside its window {lower:.3f} to {upper:.3f} V at {corner.name}")
        if not lower1 <= level1 <= upper1:
            notes.append(f"Bias1 of {level1:.3f} V lies outside its window {lower1:.3f} to {upper1:.3f} V at {corner.name}")
        checks[corner.name] = entry

    # instances
    rows = [{"name": "XIN", "kind": "cell", "cell": "rrin", "nets": INPUT_NETS}]
    for name, kind, drain, gate, source, body in SUMMER + REFERENCE + BIAS:
        rows += mos_rows(name, kind, drain, gate, source, body, cells[kind]["series"])
        if name == "MR1":
            for index in range(units):
                rows += mos_rows(f"MR2_{index + 1}", "reference_n", "biasp", "nr", "rref_top", "vss", 1)
    nets = ["rref_top"] + [f"rref_{index}" for index in range(1, resistor["segments"])] + ["vss"]
    for index in range(resistor["segments"]):
        rows.append({"name": f"RR{index + 1}", "kind": "res", "device": "resistor", "nets": [nets[index], nets[index + 1], "vss"]})

    for name, cell in cells.items():
        check_bins(kit, name, cell["w"], cell["l"])
    return {"ports": PORTS, "fold_floor": settings["fold_floor"], "bias1_current": settings["bias1_current"],
            "bias2_current": settings["fold_floor"] / 2, "reference_units": units,
            "resistor": {key: value for key, value in resistor.items() if key != "ohm"},
            "table_i": table_i, "corners": checks, "warnings": notes, "devices": cells, "instances": rows}


def _segments(kit, resistors, nominal, resistance, longest):
    """Equal series segments of the kit's resistor that add up to a resistance at the nominal corner."""
    resistor = resistors[nominal]
    count = max(1, math.ceil(resistance / resistor.segment(longest)))
    length = snap(resistor.length_for(resistance / count), kit.grid)
    if not length > 0:
        raise IllrailError(f"a reference resistor of {resistance / 1e3:.1f} kohm needs segments shorter than zero")
    return {"model": kit.resistor, "width": kit.resistor_width, "segment_l": length, "segments": count,
            "r_kohm": round(count * resistor.segment(length) / 1e3, 3),
            "ohm": {name: count * value.segment(length) for name, value in resistors.items()}}


def _table_i(found, nominal, cells, unit, floor, settings):
    """Table I widths recomputed from the paper's conditions, beside the table's values and the drawn ones."""
    table_n, table_p = found[("n", nominal.name)], found[("p", nominal.name)]
    mirror, cascode_n, cascode_p, fold = cells["mirror"], cells["cascode_n"], cells["cascode_p"], cells["fold"]
    quiet = 1.5 * unit + floor
    saturation_s = vdsat_at(table_n, 2 * unit + floor, mirror["w"], mirror["l"])
    saturation_c = vdsat_at(table_n, quiet, cascode_n["w"], cascode_n["l"])
    saturation_sp = vdsat_at(table_p, 2 * unit + floor, fold["w"], fold["l"])
    saturation_cp = vdsat_at(table_p, quiet, cascode_p["w"], cascode_p["l"])

    # MB4 ON voltage of three saturation voltages and MB12 of the source's, the cascode's and the margin, square law
    on4 = saturation_s + 2 * saturation_c
    on12 = saturation_sp + saturation_cp + settings["bias1_margin_v"]
    recomputed = {"MB1": 1 / 2, "MB4": 0.5 / (on4 / saturation_c) ** 2, "MB12": 0.5 / (on12 / saturation_cp) ** 2}
    drawn = {"MB1": cells["bias2_bottom"]["w"] / mirror["w"],
             "MB4": (cells["bias2_top"]["w"] / (cells["bias2_top"]["l"] * cells["bias2_top"]["series"]))
             / (cascode_n["w"] / cascode_n["l"]),
             "MB12": (cells["bias1_diode"]["w"] / (cells["bias1_diode"]["l"] * cells["bias1_diode"]["series"]))
             / (cascode_p["w"] / cascode_p["l"])}
    return {name: {"table": text, "table_ratio": round(value, 4), "recomputed_ratio": round(recomputed[name], 4),
                   "drawn_ratio": round(drawn[name], 4)} for name, (text, value) in TABLE_I.items()}
