# Comparator rrcomp

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from illrail import benches, ngspice, rrin, views
from illrail.devices import check_bins, mos_rows, snap
from illrail.errors import IllrailError
from illrail.tables import nearest, vdsat_at, vgs_at

PORTS = ["vdd", "vss", "inp", "inn", "q"]
SUMMER_NETS = ["vdd", "vss", "inp", "inn", "x", "biasn", "biasp"]

# name, drain, gate, source, body
DEVICES = [
    ("MD8", "ps", "biasp", "vdd", "vdd"),
    ("MD2", "y", "x", "ps", "vdd"),
    ("MD1", "y", "x", "ns", "vss"),
    ("MD7", "ns", "biasn", "vss", "vss"),
    ("MD3", "vdd", "y", "x", "vss"),
    ("MD4", "vss", "y", "x", "vdd"),
    ("MD5", "q", "y", "vdd", "vdd"),
    ("MD6", "q", "y", "vss", "vss"),
]
POLARITY = {"MD1": "n", "MD2": "p", "MD3": "n", "MD4": "p", "MD5": "p", "MD6": "n", "MD7": "n", "MD8": "p"}
CLAMP_WIDTHS = (0.42, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
KEYS = ("starve_current", "starve_p_share", "starve_p_length_um", "inverter_p_vsg_v", "inverter_n_width_um",
        "inverter_n_length_um", "clamp_length_um", "clamp_margin_v", "output_length_um")

# closed-loop states at Vcm 1.65 V: vd in V
STATES = {"pos400": 0.4, "pos40": 0.04, "neg40": -0.04, "neg400": -0.4}
REVERSAL_V = 0.04
LEVELS = (0.5, 1.65, 2.8)

# nets of each node, by device terminal, for the node capacitances
NODES = {
    "x": [("xmd1", "n", "cgg"), ("xmd2", "p", "cgg"), ("xmd3", "n", "css"), ("xmd4", "p", "css"),
          ("xgm.xmcp2", "p", "cdd"), ("xgm.xmcn2", "n", "cdd")],
    "y": [("xmd1", "n", "cdd"), ("xmd2", "p", "cdd"), ("xmd3", "n", "cgg"), ("xmd4", "p", "cgg"),
          ("xmd5", "p", "cgg"), ("xmd6", "n", "cgg")],
    "md": [("xgm.xmsn1", "n", "cgg"), ("xgm.xmsn2", "n", "cgg"), ("xgm.xmcn1", "n", "cdd"), ("xgm.xmcp1", "p", "cdd")],
}
JUNCTION = {"cdd": "capbd", "css": "capbs"}


def check_targets(section):
    """The rrcomp targets as numbers, each positive."""
    try:
        values = {key: float(section[key]) for key in KEYS}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"rrcomp lacks or garbles {error}") from None
    for key, value in values.items():
        if key == "clamp_margin_v" and not value >= 0:
            raise ValueError(f"rrcomp {key} must not be negative")
        if key != "clamp_margin_v" and not value > 0:
            raise ValueError(f"rrcomp {key} must be positive")
    if not values["starve_p_share"] >= 3:
        raise ValueError("rrcomp starve_p_share must be 3 or more, so that MD2 sets the trip point")
    return values


def cell(kit, name, polarity, width, length, current=None, table=None, bias=0.0):
    check_bins(kit, name, width, length)
    entry = {"model": kit.device(polarity).name, "w": width, "l": length, "units": 1, "series": 1,
             "area_um2": round(width * length, 2)}
    if current is not None:
        entry["current_ua"] = round(current * 1e6, 4)
        entry["gm_id"] = round(table.at_current("gm_id", current, width, length, bias), 3)
        entry["vdsat_v"] = round(table.at_current("vdsat", current, width, length, bias), 3)
    return entry


def length_for_vsg(kit, table, current, width, target, bias=0.0):
    """The channel at which a device carries a current at a gate voltage, interpolated between table lengths."""
    points = []
    for length in table.lengths:
        try:
            points.append((length, vgs_at(table, current, width, length, bias)))
        except IllrailError:
            continue
    lengths, gates = zip(*points)
    if not min(gates) <= target <= max(gates):
        raise IllrailError(f"no channel gives {target:.3f} V at {current * 1e6:.3g} uA and W = {width:g} um "
                           f"(the tables reach {min(gates):.3f} to {max(gates):.3f} V)")
    length = float(np.interp(target, gates, lengths))
    return snap(max(kit.min_length, round(length, 1)), kit.grid)


def starve_p_width(kit, found, corners, units, share, length, tail_p):
    """MD8 wide enough to carry share times I_s at the gate voltage of biasp at every corner."""
    width = tail_p["w"]
    for corner in corners:
        table = found[("p", corner.name)]
        current = units[corner.name]
        gate = vgs_at(table, current["unit"], tail_p["w"], tail_p["l"])
        for _ in range(4):
            density = table.density_at_vgs(gate, nearest(table, length)) * table.width_factor(width, length, gate)
            width = max(width, share * current["starve"] / density * length)
    return snap(math.ceil(width / kit.grid) * kit.grid, kit.grid)


def clamp_levels(found, corner, devices, current, starve, vdd, width, length):
    """The y levels at which MD3 and MD4 of one width hold x at the tables' trip point, with the room they leave."""
    table_n, table_p = found[("n", corner)], found[("p", corner)]
    trip = vdd - vgs_at(table_p, starve, devices["MD2"]["w"], devices["MD2"]["l"])
    high = trip + vgs_at(table_n, current, width, length, trip)
    low = trip - vgs_at(table_p, current, width, length, vdd - trip)
    upper = vdd - vdsat_at(table_p, starve, devices["MD2"]["w"], devices["MD2"]["l"])
    lower = vdsat_at(table_n, starve, devices["MD1"]["w"], devices["MD1"]["l"])
    return {"trip_v": trip, "y_high_v": high, "y_low_v": low, "room_high_v": upper - high, "room_low_v": low - lower}


def size(kit, targets, found, corners, nominal, design, ratio_data):
    settings = targets["rrcomp"]
    transconductor = design["rrgm"]
    tail_n, tail_p = design["rrin"]["devices"]["source_n"], design["rrin"]["devices"]["source_p"]
    table_n, table_p = found[("n", nominal.name)], found[("p", nominal.name)]
    share = settings["starve_current"]
    units = {name: {"unit": entry["unit_ua"] * 1e-6, "floor": entry["floor_ua"] * 1e-6,
                    "starve": share * entry["unit_ua"] * 1e-6}
             for name, entry in transconductor["corners"].items()}
    unit, starve = units[nominal.name]["unit"], units[nominal.name]["starve"]
    devices = {}
    notes = []

    # starving sources: MD7 copies the n tail at I_s, MD8 carries several times I_s so that it sits in triode
    devices["MD7"] = cell(kit, "MD7", "n", snap(tail_n["w"] * share, kit.grid), tail_n["l"], starve, table_n)
    length = settings["starve_p_length_um"]
    width = starve_p_width(kit, found, corners, units, settings["starve_p_share"], length, tail_p)
    devices["MD8"] = cell(kit, "MD8", "p", width, length)

    # narrow, long MD2 for its Vsg at I_s, and a short MD1
    width = kit.min_width
    devices["MD2"] = cell(kit, "MD2", "p", width, length_for_vsg(kit, table_p, starve, width, settings["inverter_p_vsg_v"]),
                          starve, table_p)
    devices["MD1"] = cell(kit, "MD1", "n", settings["inverter_n_width_um"], settings["inverter_n_length_um"], starve, table_n)

    # the narrowest followers that hold x at the slewing current 2I at every corner
    length = settings["clamp_length_um"]
    chosen = None
    for width in CLAMP_WIDTHS:
        rooms = []
        for corner in corners:
            current = units[corner.name]
            most = 2 * current["unit"]
            levels = clamp_levels(found, corner.name, devices, most, current["starve"], kit.vdd, width, length)
            rooms.append(min(levels["room_high_v"], levels["room_low_v"]))
        if min(rooms) >= settings["clamp_margin_v"]:
            chosen = width
            break
    if chosen is None:
        raise IllrailError(f"no follower up to {CLAMP_WIDTHS[-1]:g} um keeps {settings['clamp_margin_v'] * 1e3:.0f} mV "
                           f"of room for the inverter at the clamp levels (the widest keeps {min(rooms) * 1e3:.0f} mV)")
    devices["MD3"] = cell(kit, "MD3", "n", chosen, length)
    devices["MD4"] = cell(kit, "MD4", "p", chosen, length)

    # output inverter at the minimum width, weak so that it draws little with y between the rails, and the
    # n device longer by the measured mobility ratio so that its threshold sits near mid-supply
    length = settings["output_length_um"]
    ratio = ratio_data["corners"][nominal.name]["ratio_p_to_n"]
    devices["MD5"] = cell(kit, "MD5", "p", kit.min_width, length)
    devices["MD6"] = cell(kit, "MD6", "n", kit.min_width, snap(length / ratio, kit.grid))

    rows = [{"name": "XGM", "kind": "cell", "cell": "rrgm", "nets": SUMMER_NETS}]
    for name, drain, gate, source, body in DEVICES:
        rows += mos_rows(name, name, drain, gate, source, body, 1)
    return {"ports": PORTS, "starve_current": share, "unit_ua": round(unit * 1e6, 4), "starve_ua": round(starve * 1e6, 4),
            "warnings": notes, "devices": devices, "instances": rows}


def probe(path, polarity, quantity):
    return f"@m.xdut.{path}.msky130_fd_pr__{polarity}fet_g5v0d10v5[{quantity}]"


def transfer_deck(kit, corner, folder):
    """Closed-loop clamp states, node capacitances, and x swept with y free and with y held at VDD/2."""
    half = corner.vdd / 2
    lines = [f"* rrcomp transfer curve at {corner.name}", *kit.model_lines(corner),
             *(f".include {folder}/{name}.spice" for name in ("rrin", "rrgm", "rrcomp")),
             f".option temp={corner.temp:g}", f"vsup vdd 0 {corner.vdd:g}", "vcm cm 0 1.65", "vd d 0 0",
             "einp inp cm d 0 0.5", "einn inn cm d 0 -0.5",
             "xdut vdd 0 inp inn q rrcomp", "xfree vdd 0 inp inn qf rrcomp", "xheld vdd 0 inp inn qh rrcomp",
             f"vx xfree.x 0 {half:g}", "ex xheld.x 0 xfree.x 0 1", f"vy xheld.y 0 {half:g}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for state, vd in STATES.items():
        lines += [f"alter vd dc={vd}", "op"]
        for net in ("x", "y"):
            lines += [f"let value = v(xdut.{net})", f'echo "{state}.{net} = $&value"']
        if state == "pos40":
            for node, terminals in NODES.items():
                total = " + ".join(f"{probe(path, polarity, quantity)}"
                                   + (f" + {probe(path, polarity, JUNCTION[quantity])}" if quantity in JUNCTION else "")
                                   for path, polarity, quantity in terminals)
                lines += [f"let value = {total}", f'echo "c_{node} = $&value"']
    lines += ["alter vd dc=0", f"dc vx 0 {corner.vdd:g} 0.002", "let x = v(xfree.x)", "let y = v(xfree.y)",
              "let i_y = i(vy)", "wrdata transfer.txt x y i_y", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(kit, design, corners, folder, jobs):
    """Per corner: the clamp states, node capacitances and the swept curves, from one ngspice run each."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    views.write(views.netlist(kit, design, "a transfer sweep"), folder)
    names = [f"{state}.{net}" for state in STATES for net in ("x", "y")] + [f"c_{node}" for node in NODES]

    def one(corner):
        run = ngspice.run(transfer_deck(kit, corner, folder), folder / corner.name, "transfer")
        values = benches.read_values((run / "transfer.log").read_text(), names)
        x, y, current = benches.read_curve(run / "transfer.txt", ("x", "y", "i_y"))
        return corner.name, {"values": values, "x": x, "y": y, "i_y": current}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, corners))


def mirror_currents(n_active, p_active, unit, floor):
    """Current of the mirror source MSN1 after +400 mV, after -400 mV and at balance, in A.

    The n pairs draw from fp1 and the p pairs feed fn1. With both polarities active each carries half of the
    limiting current 2I, and with one polarity active it carries all of it."""
    if not n_active and not p_active:
        raise IllrailError("neither input polarity conducts, so the mirror has no states")
    full = 2 * unit if n_active != p_active else unit
    n_full, p_full = (full if n_active else 0.0), (full if p_active else 0.0)
    fold = 2 * unit + floor
    return fold - n_full, fold + p_full, fold - n_full / 2 + p_full / 2


def mirror_time(table, mirror, capacitance, before, after):
    """Time for the mirror gate to move between the gate voltages of two currents, charged by their difference."""
    if not before > 0 or not after > 0 or before == after:
        raise IllrailError(f"the mirror moves from {before * 1e6:.3g} to {after * 1e6:.3g} uA, which has no slew time")
    swing = abs(vgs_at(table, after, mirror["w"], mirror["l"]) - vgs_at(table, before, mirror["w"], mirror["l"]))
    return capacitance * swing / abs(after - before)


def y_slew(x, current_y, start_x, start_y, target_y, rate, capacitance_y, step=1e-10, limit=2e-6):
    """Time for y to reach a level while x moves from its clamp level at a fixed rate, y slewed by I(MD2) - I(MD1).

    rate is dx/dt in V/s, and the result is the time from the start of the x travel."""
    order = np.argsort(x)
    x, current_y = np.asarray(x)[order], np.asarray(current_y)[order]
    position, level, time = start_x, start_y, 0.0
    rising = target_y > start_y
    while (level < target_y) if rising else (level > target_y):
        if time > limit:
            raise IllrailError(f"y does not reach {target_y:.2f} V within {limit * 1e9:.0f} ns in the estimate")
        level += float(np.interp(position, x, current_y)) / capacitance_y * step

        # the clamp holds y at its level until the current turns
        level = max(level, start_y) if rising else min(level, start_y)
        position = min(max(position + rate * step, x[0]), x[-1])
        time += step
    return time


def estimate(design, found, corners, results, trips):
    """Recovery estimate per corner and Vcm: mirror slew, x travel and y slew, the slower direction."""
    transconductor = design["rrgm"]
    mirror = transconductor["devices"]["mirror"]
    entries = {}
    for corner in corners:
        name = corner.name
        result = results[name]
        values = result["values"]
        unit = transconductor["corners"][name]["unit_ua"] * 1e-6
        floor = transconductor["corners"][name]["floor_ua"] * 1e-6
        trip = trips[name]
        half = corner.vdd / 2
        entry = {}
        for vcm in LEVELS:
            gm, n_side, p_side = rrin.gm(design, found, name, vcm, corner.vdd, unit)
            drive = gm * 1e-6 * REVERSAL_V
            after_positive, after_negative, balance = mirror_currents(n_side["active"], p_side["active"], unit, floor)
            directions = {}
            for direction, before, clamp, sign in (("fall", after_positive, "pos400", -1), ("rise", after_negative, "neg400", 1)):
                mirror_s = mirror_time(found[("n", name)], mirror, values["c_md"], before, balance)
                start_x = values[f"{clamp}.x"]
                travel_s = abs(start_x - trip) * values["c_x"] / drive
                rate = sign * drive / values["c_x"]
                # q falls when x falls and y rises past the output inverter
                total_s = y_slew(result["x"], result["i_y"], start_x, values[f"{clamp}.y"], half, rate, values["c_y"])
                directions[direction] = {"mirror_ns": mirror_s * 1e9, "x_travel_ns": travel_s * 1e9,
                                         "y_slew_ns": max(total_s - travel_s, 0.0) * 1e9,
                                         "total_ns": (mirror_s + total_s) * 1e9}
            slower = max(directions, key=lambda key: directions[key]["total_ns"])
            entry[f"{vcm:g}"] = {key: round(value, 2) for key, value in directions[slower].items()}
            entry[f"{vcm:g}"]["direction"] = slower
        entries[name] = entry
    return entries


def characterise(kit, design, found, corners, folder, jobs):
    """Trip point, clamp levels, x travel, node capacitances and the recovery estimate at every corner."""
    results = sweep(kit, design, corners, folder, jobs)
    trips = {corner.name: benches.trip_point(results[corner.name]["x"], results[corner.name]["y"], corner.vdd)
             for corner in corners}
    recovery = estimate(design, found, corners, results, trips)
    checks = {}
    for corner in corners:
        values = results[corner.name]["values"]
        checks[corner.name] = {
            "trip_v": round(trips[corner.name], 3),
            "y_low_v": round(min(values["pos400.y"], values["pos40.y"]), 3),
            "y_high_v": round(max(values["neg400.y"], values["neg40.y"]), 3),
            "x_high_v": round(values["pos400.x"], 3), "x_low_v": round(values["neg400.x"], 3),
            "x_travel_mv": round((values["pos40.x"] - values["neg40.x"]) * 1e3, 1),
            "c_x_ff": round(values["c_x"] * 1e15, 2), "c_y_ff": round(values["c_y"] * 1e15, 2),
            "c_md_ff": round(values["c_md"] * 1e15, 2), "recovery_estimate": recovery[corner.name]}
    return checks


TRIP_WINDOW = (1.4, 1.9)


def trip_warnings(corners):
    """Trip points outside their window, by corner."""
    notes = []
    for name, entry in corners.items():
        if not TRIP_WINDOW[0] <= entry["trip_v"] <= TRIP_WINDOW[1]:
            notes.append(f"the trip point of {entry['trip_v']:.3f} V lies outside {TRIP_WINDOW[0]:g} to "
                         f"{TRIP_WINDOW[1]:g} V at {name}")
    return notes
