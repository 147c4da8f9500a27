# Transconductor rrgm

import math

from scipy import optimize

from illrail import decaps
from illrail import ratio as ratios
from illrail import rrin
from illrail.devices import check_bins, draw, mos_rows, snap, thermal_voltage, trimmed_width
from illrail.errors import IllrailError
from illrail.tables import conductance_share, current_at, nearest, vdsat_at, vgs_at

PORTS = ["vdd", "vss", "inp", "inn", "out", "biasn", "biasp"]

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
    ("MR3", "copy_p", "biasp", "biasp", "vdd", "vdd"),
    ("MR4", "copy_p", "nr", "biasp", "vdd", "vdd"),
    ("MSU1", "startup_pull", "biasp", "su", "vss", "vss"),
    ("MSU2", "startup_p", "su", "bias2", "biasp", "vdd"),
    ("MSU3", "startup_sink", "su", "nr", "vss", "vss"),
]
BIAS = [
    ("MFN", "feed_n", "biasn", "biasp", "vdd", "vdd"),
    ("MBN", "copy_n", "biasn", "biasn", "vss", "vss"),
    ("MF2", "feed2", "bias2", "biasp", "vdd", "vdd"),
    ("MB4", "bias2_top", "bias2", "bias2", "nb1", "vss"),
    ("MB1", "bias2_bottom", "nb1", "nb1", "vss", "vss"),
    ("MF1", "feed1", "bias1", "biasn", "vss", "vss"),
    ("MB11", "bias1_cascode", "bias1", "bias1", "nb10", "vdd"),
    ("MB10", "bias1_source", "nb10", "nb10", "vdd", "vdd"),
]
BIAS2_SHARES = (1.0, 0.7, 0.5, 0.35, 0.25)
TABLE_I = {"MB1": ("Ws(n)/2", 1 / 2), "MB4": ("Wc(n)/18", 1 / 18), "MB10": ("Ws(p)/2", 1 / 2),
           "MB11": ("Wc(p)/2", 1 / 2), "MB12": ("Wc(p)/12", 1 / 12)}


def device(kit, polarity, width, length, current, table, series=1):
    total = length * series
    entry = {"model": kit.device(polarity).name, "w": width, "l": length, "units": 1, "series": series,
             "current_ua": round(current * 1e6, 4),
             "gm_id": round(table.at_current("gm_id", current, width, total), 3),
             "vdsat_v": round(table.at_current("vdsat", current, width, total), 3)}
    entry["area_um2"] = round(width * length * series, 2)
    return entry


def copy_factor(table, current, width, length, voltage):
    """Current at a drain-source voltage relative to that at 1 V, from the table's output conductance."""
    return 1 + conductance_share(table, current, width, length) * (voltage - 1)


def floor_current(tables, design, cells, unit, bias1, vdd):
    """Folding current left in MCP1 with both n pairs drawing their most from fp1, inp at vdd."""
    table_n, table_p = tables
    tail_n, tail_p, fold, cascode = cells["tail_n"], cells["tail_p"], cells["fold"], cells["cascode_p"]

    # n tails at the source level that inp at vdd gives them, against the diode MBN
    device = design["rrin"]["devices"]["input_n"]
    source, _, _ = rrin.operating_point(table_n, "n", unit / (device["w"] / device["l"]), device["l"], vdd, vdd)
    diode_n = vgs_at(table_n, unit, tail_n["w"], tail_n["l"])
    tail = unit * (copy_factor(table_n, unit, tail_n["w"], tail_n["l"], source)
                   / copy_factor(table_n, unit, tail_n["w"], tail_n["l"], diode_n))

    # MN3 returns only what the p tail of ps2 supplies, so MN1 takes the rest of its two tails
    diode_p = vgs_at(table_p, unit, tail_p["w"], tail_p["l"])
    returned = unit * (copy_factor(table_p, unit, tail_p["w"], tail_p["l"], vdd - source)
                       / copy_factor(table_p, unit, tail_p["w"], tail_p["l"], diode_p))
    drawn = 3 * tail - returned

    # folding source at the drop that Bias1 leaves it, against the diode MR3 of another width
    nominal = unit * (fold["w"] * table_p.width_factor(fold["w"], fold["l"], diode_p)
                      / (tail_p["w"] * table_p.width_factor(tail_p["w"], tail_p["l"], diode_p)))
    floor, change = nominal - drawn, math.inf
    for _ in range(10):
        current = max(floor, nominal * 0.01)
        drop = vdd - bias1
        for _ in range(10):
            drop = vdd - bias1 - vgs_at(table_p, current, cascode["w"], cascode["l"], drop)
        supplied = nominal * (copy_factor(table_p, unit, tail_p["w"], tail_p["l"], drop)
                              / copy_factor(table_p, unit, tail_p["w"], tail_p["l"], diode_p))
        floor, change = supplied - drawn, abs(supplied - drawn - floor)
    if change > 1e-10:
        raise IllrailError(f"the floor in MCP1 does not settle ({change * 1e9:.2f} nA in the last step)")
    return floor, drop


def upper_bound(table, mirror, cascode, source_current, cascode_current):
    """Highest Bias2 at which MCN1 stays saturated: md less fn1 equal to its Vdsat."""
    md = vgs_at(table, source_current, mirror["w"], mirror["l"])
    fn, change = md, math.inf
    for _ in range(20):
        step = md - vdsat_at(table, cascode_current, cascode["w"], cascode["l"], max(fn, 0.0))
        fn, change = step, abs(step - fn)
    if change > 1e-6:
        raise IllrailError(f"the source of MCN1 does not settle ({change * 1e3:.3f} mV in the last step)")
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
    node = vgs_at(table, current, bottom["w"], bottom["l"] * bottom["series"])
    return node + vgs_at(table, current, top["w"], top["l"] * top["series"], node)


def bias1_level(table, cells, current, vdd):
    """Bias1 from the stack of MB10 and MB11, each diode-connected, with MB11's body at vdd."""
    source, cascode = cells["bias1_source"], cells["bias1_cascode"]
    drop = vgs_at(table, current, source["w"], source["l"] * source["series"])
    return vdd - drop - vgs_at(table, current, cascode["w"], cascode["l"] * cascode["series"], drop)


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
        return vgs_at(table, current, width, length) - vgs_at(table, current / units, width, length, drop) - drop

    low, high = guess / 20, guess * 20
    if not loop(low) > 0 > loop(high):
        raise IllrailError(f"the reference loop has no solution between {low * 1e6:.3g} and {high * 1e6:.3g} uA")
    return optimize.brentq(loop, low, high, xtol=1e-13)


def loop_resistance(table, reference, units, current):
    """Resistance that closes the beta multiplier at a current: the drop Vgs(MR1) - Vgs(MR2), with MR2's body effect."""
    width, length = reference["w"], reference["l"]
    first, drop = vgs_at(table, current, width, length), 0.0
    for _ in range(30):
        drop = first - vgs_at(table, current / units, width, length, drop)
    return drop / current


def unit_current(table_p, cells, reference):
    """Current of a p tail at the gate voltage that the reference branch gives MR3, with both widths' corrections."""
    copy, tail = cells["copy_p"], cells["tail_p"]
    return current_at(table_p, tail, vgs_at(table_p, reference, copy["w"], copy["l"] * copy["series"]))


def weak_reference_current(table, reference, units, resistance, temp):
    """n UT ln(K) / R, with n from the weak-inversion peak of gm/ID."""
    slope_factor = 1.0 / (thermal_voltage(temp) * table.plateau(reference["l"]))
    return slope_factor * thermal_voltage(temp) * math.log(units) / resistance


def startup_current(tables, cells, current, vdd):
    """Current left in MSU2 once the reference runs, with Bias2 holding its gate near its source."""
    table_n, table_p = tables
    biasp = vdd - vgs_at(table_p, current, cells["tail_p"]["w"], cells["tail_p"]["l"])
    bias2 = bias2_level(table_n, cells["bias2_bottom"], cells["bias2_top"],
                        current_at(table_p, cells["feed2"], vdd - biasp))
    device = cells["startup_p"]
    drive = biasp - bias2
    length = nearest(table_p, device["l"])

    # below the table's rising range the current is bounded by the range's first point
    body = vdd - biasp
    starts = [float(table_p.vgs[table_p._rising(length, bias)[0]]) for bias in table_p.body_biases]
    bound = max(drive, max(starts) + 0.01)
    return table_p.density_at_vgs(bound, length, body) * device["w"] / device["l"], drive


def drawn_diode(kit, table, name, vgs, bias, current, length, tolerance=0.01):
    """A diode-connected device for a gate voltage, looked up at the width and channel that it is drawn with.

    A search that evaluates the drawn device itself passes no tolerance.
    """
    width, total, best = table.width, length, None
    for _ in range(8):
        density = table.density_at_vgs(vgs, nearest(table, total), bias) * table.width_factor(width, total, vgs)
        width, drawn, series = draw(kit, name, current / density, length)
        error = abs(vgs_at(table, current, width, drawn * series, bias) - vgs)
        if best is None or error < best[0]:
            best = (error, (width, drawn, series))
        total = drawn * series

    # the 10 nm grid leaves a few mV on narrow devices
    if tolerance is not None and best[0] > tolerance:
        raise IllrailError(f"{name}: the drawn size misses {vgs:.3f} V by {best[0] * 1e3:.0f} mV")
    return best[1]


def size(kit, targets, found, resistors, corners, nominal, design, trims, kicks):
    settings = targets["rrgm"]
    unit = targets["unit_current_ua"] * 1e-6
    share = settings["reference_share"]
    floor = settings["fold_floor"] * unit
    table_n, table_p = found[("n", nominal.name)], found[("p", nominal.name)]
    tail_n, tail_p = design["rrin"]["devices"]["source_n"], design["rrin"]["devices"]["source_p"]
    cells = {}
    notes = []

    # the biasn branch copies the tail geometry at I, so that the n tails see the same p copy as the p tails
    cells["tail_p"] = dict(tail_p, series=1)
    cells["tail_n"] = dict(tail_n, series=1)
    cells["feed_n"] = device(kit, "p", tail_p["w"], tail_p["l"], unit, table_p)
    cells["copy_n"] = device(kit, "n", tail_n["w"], tail_n["l"], unit, table_n)
    branch = share * unit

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

    # reference devices in moderate inversion, and the resistor that gives the branch current at tt, times its trim
    units = int(settings["reference_k"])
    reference_length = settings["reference_length_um"]
    target = settings["reference_gm_id_share"] * table_n.plateau(reference_length)
    density = table_n.density_for_gm_id(target, reference_length)
    width = snap(branch / density * reference_length, kit.grid)
    cells["reference_n"] = device(kit, "n", width, reference_length, branch, table_n)
    trimmed = branch * trims["unit_current"]
    resistance = loop_resistance(table_n, cells["reference_n"], units, trimmed)
    resistor = _segments(kit, resistors, nominal.name, resistance, settings["resistor_segment_um"])

    # The two reference branches run at a share of I, so MR3 and MR4 are narrower copies of the tails. A narrower
    # copy carries another density, so it is drawn through the width sweep for the tails' gate voltage, at the
    # corner where the reference runs highest, because the supply limit binds there.
    highest = {corner.name: reference_current(found[("n", corner.name)], cells["reference_n"], units,
                                              resistor["ohm"][corner.name], branch) for corner in corners}
    copy_corner = max(highest, key=highest.get)
    corner_p = found[("p", copy_corner)]
    gate = vgs_at(corner_p, highest[copy_corner] / share, tail_p["w"], tail_p["l"])
    width, length, series = drawn_diode(kit, corner_p, "copy_p", gate, 0.0, highest[copy_corner], tail_p["l"])
    cells["copy_p"] = device(kit, "p", width, length, branch, table_p, series)

    # Drawn at that corner, the copy gives the tails another current at tt than the branch current's share, so the
    # resistor is solved again for the branch current that gives the unit current, times its trim, through the copy.
    wanted = optimize.brentq(lambda current: unit_current(table_p, cells, current) - trimmed / share,
                             branch / 4, branch * 4, xtol=1e-13)
    resistance = loop_resistance(table_n, cells["reference_n"], units, wanted)
    resistor = _segments(kit, resistors, nominal.name, resistance, settings["resistor_segment_um"])

    # start-up: MSU1 pulls biasp down until Bias2 turns MSU2 off, and MSU3 then holds su low
    width, length = settings["startup_width_um"], settings["startup_length_um"]
    for name, polarity, channel in (("startup_pull", "n", length), ("startup_p", "p", length),
                                    ("startup_sink", "n", reference_length)):
        check_bins(kit, name, width, channel)
        cells[name] = {"model": kit.device(polarity).name, "w": width, "l": channel, "units": 1, "series": 1,
                       "current_ua": 0.0, "area_um2": round(width * channel, 2)}

    # Bias2: MB1 at the mirror's density at d, MB4 on top sized once the windows are known
    bias2_current = floor / 2
    biasp = vgs_at(table_p, unit, tail_p["w"], tail_p["l"])
    width, length, series = drawn_diode(kit, table_p, "feed2", biasp, 0.0, bias2_current, tail_p["l"])
    cells["feed2"] = device(kit, "p", width, length, bias2_current, table_p, series)
    mirror, cascode = cells["mirror"], cells["cascode_n"]

    # Bias1: MB10 sets the drop of the folding sources and MB11 copies the p cascode at its quiescent
    # density, so that the cascode's own Vsg and body effect cancel
    bias1_current = settings["bias1_current"] * unit
    biasn = vgs_at(table_n, unit, tail_n["w"], tail_n["l"])
    width, length, series = drawn_diode(kit, table_n, "feed1", biasn, 0.0, bias1_current, tail_n["l"])
    cells["feed1"] = device(kit, "n", width, length, bias1_current, table_n, series)
    cells["fold"] = device(kit, "p", snap(tail_p["w"] * (2 * unit + floor) / unit, kit.grid), tail_p["l"], 2 * unit + floor, table_p)
    quiet = 1.5 * unit + floor
    width, length, series = drawn_diode(kit, table_p, "bias1_source", settings["fold_drop_v"], 0.0, bias1_current,
                                        settings["bias1_length_um"])
    cells["bias1_source"] = device(kit, "p", width, length, bias1_current, table_p, series)
    cascode_p = cells["cascode_p"]
    drop = settings["fold_drop_v"]
    width, length, series = drawn_diode(kit, table_p, "bias1_cascode", vgs_at(table_p, quiet, cascode_p["w"], cascode_p["l"], drop),
                                        drop, bias1_current, cascode_length)
    cells["bias1_cascode"] = device(kit, "p", width, length, bias1_current, table_p, series)
    level1 = bias1_level(table_p, cells, bias1_current, kit.vdd)
    lower1, upper1 = bias1_window((table_n, table_p), design, cells, unit, floor, kit.vdd)
    if not lower1 < level1 < upper1:
        raise IllrailError(f"Bias1 of {level1:.3f} V lies outside its window {lower1:.3f} to {upper1:.3f} V at {nominal.name}")

    # folding sources wide enough that the floor left in MCP1 is d at tt, drain voltages included
    for _ in range(5):
        found_floor, _ = floor_current((table_n, table_p), design, cells, unit, level1, kit.vdd)
        width = snap(cells["fold"]["w"] * (2 * unit + floor) / (2 * unit + found_floor), kit.grid)
        cells["fold"] = device(kit, "p", width, tail_p["l"], 2 * unit + floor, table_p)

    # windows at every corner, at the corner's own reference current and floor
    windows = {}
    for corner in corners:
        corner_n, corner_p = found[("n", corner.name)], found[("p", corner.name)]
        reference = reference_current(corner_n, cells["reference_n"], units, resistor["ohm"][corner.name], branch)
        current = unit_current(corner_p, cells, reference)
        feed1 = current_at(corner_n, cells["feed1"], vgs_at(corner_n, current, tail_n["w"], tail_n["l"]))
        feed2 = current_at(corner_p, cells["feed2"], vgs_at(corner_p, current, tail_p["w"], tail_p["l"]))
        level1 = bias1_level(corner_p, cells, feed1, kit.vdd)
        least, drop = floor_current((corner_n, corner_p), design, cells, current, level1, kit.vdd)
        if not least > 0:
            raise IllrailError(f"the n pairs draw more than the folding sources supply at {corner.name}, "
                               f"so no floor is left in MCP1 ({least * 1e9:.1f} nA)")
        lower, upper = open_window(corner_n, mirror, cascode, current, least, corner.name)
        windows[corner.name] = {"reference": reference, "current": current, "feed2": feed2, "level1": level1,
                                "floor": least, "drop": drop, "lower": lower, "upper": upper}

    # MB1 and MB4 for the Bias2 that keeps the most room to both bounds over all corners, with MB1 at or
    # below the mirror's density at d, because the stack alone falls faster with temperature than the window
    best = None
    start, stop = windows[nominal.name]["lower"], windows[nominal.name]["upper"]
    for density_share in BIAS2_SHARES:
        bottom = drawn_diode(kit, table_n, "bias2_bottom", vgs_at(table_n, floor * density_share, mirror["w"], mirror["l"]),
                             0.0, bias2_current, mirror["l"], None)
        bottom = {"w": bottom[0], "l": bottom[1], "series": bottom[2]}
        node = vgs_at(table_n, bias2_current, bottom["w"], bottom["l"] * bottom["series"])
        for step in range(1, int((stop - start) / 0.005)):
            target = start + 0.005 * step
            top = drawn_diode(kit, table_n, "bias2_top", target - node, node, bias2_current, cascode_length, None)
            trial = {"w": top[0], "l": top[1], "series": top[2]}
            room = min(min(entry["upper"] - level, level - entry["lower"])
                       for name, entry in windows.items()
                       for level in [bias2_level(found[("n", name)], bottom, trial, entry["feed2"])])
            if best is None or room > best[0]:
                best = (room, top, bottom, density_share)
    if best is None or best[0] < settings["bias2_room_v"]:
        found_room = "none" if best is None else f"{best[0] * 1e3:.0f} mV"
        raise IllrailError(f"no Bias2 level keeps {settings['bias2_room_v'] * 1e3:.0f} mV from both bounds of the "
                           f"window at every corner (the best keeps {found_room})")
    cells["bias2_bottom"] = device(kit, "n", best[2]["w"], best[2]["l"], bias2_current, table_n, best[2]["series"])
    cells["bias2_top"] = device(kit, "n", *best[1][:2], bias2_current, table_n, best[1][2])

    # stored trims of MB1 and MB4 from 'illrail refine'
    for name, kind in (("MB1", "bias2_bottom"), ("MB4", "bias2_top")):
        cell = cells[kind]
        width = trimmed_width(kit, cell["w"], trims[name])
        cells[kind] = device(kit, "n", width, cell["l"], bias2_current, table_n, cell["series"])

    # Table I ratios beside the drawn ones
    table_i = _table_i(found, nominal, cells, unit, floor, settings)

    # instances
    rows = [{"name": "XIN", "kind": "cell", "cell": "rrin", "nets": rrin.PORTS}]
    for name, kind, drain, gate, source, body in SUMMER + REFERENCE + BIAS:
        rows += mos_rows(name, kind, drain, gate, source, body, cells[kind]["series"])
        if name == "MR1":
            for index in range(units):
                rows += mos_rows(f"MR2_{index + 1}", "reference_n", "biasp", "nr", "rref_top", "vss", 1)
    nets = ["rref_top"] + [f"rref_{index}" for index in range(1, resistor["segments"])] + ["vss"]
    for index in range(resistor["segments"]):
        rows.append({"name": f"RR{index + 1}", "kind": "res", "device": "resistor", "nets": [nets[index], nets[index + 1], "vss"]})

    # decoupling capacitors from the recorded kicks, each for the greatest kick over the corners
    decoupling = {}
    for net, (name, polarity, rail) in decaps.NETS.items():
        own = decaps.gate_capacitance_ff(kit, decaps.gate_area(design["rrin"], cells, rows, net))
        recorded = [entry[net] for entry in kicks["kick_mv"].values()]
        needed = decaps.required_ff(recorded, kicks["net_capacitance_ff"][net], own, settings["decap_kick_mv"])
        cells[f"decap_{net}"] = decaps.size(kit, f"decap_{net}", polarity, needed, settings["decap_length_um"])
        decoupling[net] = {"own_ff": round(own, 1), "required_ff": round(needed, 1)}
        rows += mos_rows(name, f"decap_{net}", rail, net, rail, rail, 1)

    # levels, square-law bounds, start-up and the capacitors' inversion at every corner
    checks = {}
    for corner in corners:
        corner_n, corner_p = found[("n", corner.name)], found[("p", corner.name)]
        tables = (corner_n, corner_p)
        entry = windows[corner.name]
        current, least, lower, upper = entry["current"], entry["floor"], entry["lower"], entry["upper"]
        level, level1 = bias2_level(corner_n, cells["bias2_bottom"], cells["bias2_top"], entry["feed2"]), entry["level1"]
        law = square_law_window(ratios.square_law(corner_n, mirror["l"]), ratios.square_law(corner_n, cascode_length),
                                mirror, cascode, current, least)
        lower1, upper1 = bias1_window(tables, design, cells, current, least, kit.vdd)
        leak, across = startup_current(tables, cells, current, kit.vdd)
        checks[corner.name] = {"i_ref_ua": round(entry["reference"] * 1e6, 4), "unit_ua": round(current * 1e6, 4),
                               "floor_ua": round(least * 1e6, 4), "fold_drop_v": round(entry["drop"], 3),
                               "bias2_lower_v": round(lower, 3), "bias2_upper_v": round(upper, 3),
                               "bias2_window_mv": round((upper - lower) * 1e3, 1), "bias2_v": round(level, 3),
                               "bias2_square_law_v": [round(law[0], 3), round(law[1], 3)],
                               "bias1_lower_v": round(lower1, 3), "bias1_upper_v": round(upper1, 3),
                               "bias1_v": round(level1, 3), "startup_drive_v": round(across, 3),
                               "startup_current_na": round(float(leak) * 1e9, 4)}

        # gate voltage across each capacitor, by magnitude
        capacitors = {"bias1": (corner_p, kit.vdd - level1), "bias2": (corner_n, level),
                      "biasn": (corner_n, vgs_at(corner_n, current, tail_n["w"], tail_n["l"])),
                      "biasp": (corner_p, vgs_at(corner_p, current, tail_p["w"], tail_p["l"]))}
        checks[corner.name]["decap_inversion"] = {}
        for net, (table, vgs) in capacitors.items():
            coefficient = decaps.inversion(table, vgs, settings["decap_length_um"], corner.temp)
            decaps.check_inversion(coefficient, net, corner.name, vgs)
            checks[corner.name]["decap_inversion"][net] = round(float(coefficient), 1)
        if not lower <= level <= upper:
            notes.append(f"Bias2 of {level:.3f} V lies outside its window {lower:.3f} to {upper:.3f} V at {corner.name}")
        elif min(upper - level, level - lower) < settings["bias2_room_v"]:
            notes.append(f"Bias2 of {level:.3f} V keeps only {min(upper - level, level - lower) * 1e3:.0f} mV from its "
                         f"window {lower:.3f} to {upper:.3f} V at {corner.name} by the tables, after the trims")
        if not lower1 <= level1 <= upper1:
            notes.append(f"Bias1 of {level1:.3f} V lies outside its window {lower1:.3f} to {upper1:.3f} V at {corner.name}")

    for name, cell in cells.items():
        check_bins(kit, name, cell["w"], cell["l"])
    return {"ports": PORTS, "fold_floor": settings["fold_floor"], "bias1_current": settings["bias1_current"],
            "bias2_current": settings["fold_floor"] / 2, "bias2_bottom_share": best[3], "reference_units": units,
            "reference_share": share, "copy_corner": copy_corner, "decoupling": decoupling, "kick_record": kicks["run"],
            "fold_ratio": round(cells["fold"]["w"] / tail_p["w"], 4),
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
    """Table I widths recomputed from the paper's conditions at this design's currents, beside the drawn ones."""
    table_n, table_p = found[("n", nominal.name)], found[("p", nominal.name)]
    mirror, cascode_n, cascode_p, fold = cells["mirror"], cells["cascode_n"], cells["cascode_p"], cells["fold"]
    quiet = 1.5 * unit + floor
    saturation_s = vdsat_at(table_n, 2 * unit + floor, mirror["w"], mirror["l"])
    saturation_c = vdsat_at(table_n, quiet, cascode_n["w"], cascode_n["l"])
    saturation_sp = vdsat_at(table_p, 2 * unit + floor, fold["w"], fold["l"])
    saturation_cp = vdsat_at(table_p, quiet, cascode_p["w"], cascode_p["l"])
    branch1 = settings["bias1_current"] * unit

    # square-law ON voltages: MB4 of three saturation voltages over MB3 at Wc/2, MB12 of two over MB11 at Wc/2
    recomputed = {"MB1": (floor / 2) / floor, "MB4": 0.5 / ((saturation_s + 2 * saturation_c) / saturation_c) ** 2,
                  "MB10": branch1 / (2 * unit + floor), "MB11": branch1 / quiet,
                  "MB12": 0.5 / ((saturation_sp + saturation_cp) / saturation_cp) ** 2}

    def aspect(name):
        return cells[name]["w"] / (cells[name]["l"] * cells[name]["series"])

    drawn = {"MB1": aspect("bias2_bottom") / aspect("mirror"), "MB4": aspect("bias2_top") / aspect("cascode_n"),
             "MB10": aspect("bias1_source") / aspect("fold"), "MB11": aspect("bias1_cascode") / aspect("cascode_p"),
             "MB12": None}
    return {name: {"table": text, "table_ratio": round(value, 4), "recomputed_ratio": round(recomputed[name], 4),
                   "drawn_ratio": None if drawn[name] is None else round(drawn[name], 4)}
            for name, (text, value) in TABLE_I.items()}
