# Figures from testbench output

import math
from pathlib import Path

import numpy as np

from illrail.errors import IllrailError
from illrail.tables import nearest

WINDOW = (0.2, 3.1)


def read_curve(path, columns=("vcm_v", "gm_us")):
    """Read a wrdata file with a header of vector names; returns one array per named column."""
    path = Path(path)
    if not path.exists():
        raise IllrailError(f"testbench output {path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise IllrailError(f"testbench output {path} is empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise IllrailError(f"testbench output {path} lacks the columns {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise IllrailError(f"testbench output {path}: line {number} has {len(words)} columns, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise IllrailError(f"testbench output {path}: line {number} is not numeric: {line[:60]!r}") from None
    data = np.array(rows)
    if len(rows) < 3 or not np.all(np.isfinite(data)):
        raise IllrailError(f"testbench output {path} holds too few points or a value that is not finite")
    return [data[:, header.index(name)] for name in columns]


def inside(vcm, values, low, high):
    if vcm.min() > low + 1e-9 or vcm.max() < high - 1e-9:
        raise IllrailError(f"the sweep covers {vcm.min():g} to {vcm.max():g} V, not {low:g} to {high:g} V")
    keep = (vcm >= low - 1e-9) & (vcm <= high + 1e-9)
    return values[keep]


def variation_pct(vcm, values, window=WINDOW):
    """100 (max - min) / (max + min) over the common-mode window."""
    kept = inside(np.asarray(vcm), np.asarray(values), *window)
    high, low = float(kept.max()), float(kept.min())
    if low <= 0:
        raise IllrailError(f"the transconductance falls to {low:g} inside the window, so its variation is undefined")
    return 100.0 * (high - low) / (high + low)


def prediction_error_pct(vcm, values, predicted):
    """The greatest of 100 |predicted - simulated| / simulated over the predicted points."""
    if not predicted:
        raise IllrailError("no predicted points")
    vcm, values = np.asarray(vcm), np.asarray(values)
    worst = 0.0
    for level, expected in predicted.items():
        if not vcm.min() - 1e-9 <= level <= vcm.max() + 1e-9:
            raise IllrailError(f"the sweep does not reach Vcm = {level:g} V")
        simulated = float(np.interp(level, vcm, values))
        if simulated <= 0 or not math.isfinite(expected):
            raise IllrailError(f"at Vcm = {level:g} V the simulated value is {simulated:g} and the predicted {expected:g}")
        worst = max(worst, 100.0 * abs(expected - simulated) / simulated)
    return worst


def slew_variation_pct(vcm, positive, negative, window=WINDOW):
    """100 (max - min) / (max + min) of the slewing current magnitude, both signs of vd, over the window."""
    vcm = np.asarray(vcm)
    positive, negative = np.asarray(positive), np.asarray(negative)
    if np.any(inside(vcm, positive, *window) <= 0) or np.any(inside(vcm, negative, *window) >= 0):
        raise IllrailError("the output current has the wrong sign for its vd inside the window")
    magnitudes = np.concatenate([inside(vcm, positive, *window), -inside(vcm, negative, *window)])
    high, low = float(magnitudes.max()), float(magnitudes.min())
    return 100.0 * (high - low) / (high + low)


def slew_prediction_error_pct(vcm, positive, negative, predicted):
    """The greatest error of the predicted slewing current against either sign of vd."""
    return max(prediction_error_pct(vcm, positive, predicted), prediction_error_pct(vcm, -np.asarray(negative), predicted))


def relative_error_pct(expected, simulated):
    if not simulated > 0 or not math.isfinite(expected):
        raise IllrailError(f"the simulated value is {simulated:g} and the predicted {expected:g}")
    return 100.0 * abs(expected - simulated) / simulated


def read_point(path, names):
    """One row of named values from a wrdata file of an operating point."""
    path = Path(path)
    if not path.exists():
        raise IllrailError(f"testbench output {path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise IllrailError(f"testbench output {path} holds {len(lines)} lines, not a header and one row")
    header, words = lines[0].split(), lines[1].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise IllrailError(f"testbench output {path} lacks the columns {', '.join(missing)}")
    if len(words) != len(header):
        raise IllrailError(f"testbench output {path}: the row has {len(words)} columns, not {len(header)}")
    try:
        values = {name: float(words[header.index(name)]) for name in names}
    except ValueError:
        raise IllrailError(f"testbench output {path}: the row is not numeric: {lines[1][:60]!r}") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise IllrailError(f"testbench output {path} holds a value that is not finite")
    return values


def print_figures(figures):
    """Figures as 'name = number' lines, the form that the sign-off command reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def read_values(text, names):
    """Values printed as 'name = number', one per line; every name must appear once and be finite."""
    found = {}
    for line in text.splitlines():
        name, equals, rest = line.partition(" = ")
        if not equals or name.strip() not in names:
            continue
        try:
            value = float(rest.split()[0])
        except (ValueError, IndexError):
            raise IllrailError(f"cannot read a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise IllrailError(f"{name.strip()} is not finite")
        if name.strip() in found:
            raise IllrailError(f"{name.strip()} is printed twice")
        found[name.strip()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise IllrailError(f"{len(missing)} values are missing, the first {missing[0]}")
    return found


PSRR_FREQUENCIES = {"psrr_10k_db": 1e4, "psrr_100k_db": 1e5}


def psrr_db(frequency, per_vd, per_vdd, at):
    """20 log10 of the output current per volt of vd over that per volt on vdd, at one frequency.

    Both magnitudes are interpolated in log frequency; the sweep must reach the frequency and be ascending."""
    frequency, per_vd, per_vdd = (np.asarray(column, dtype=float) for column in (frequency, per_vd, per_vdd))
    if np.any(np.diff(frequency) <= 0):
        raise IllrailError("the frequency sweep is not ascending")
    if not frequency[0] <= at <= frequency[-1]:
        raise IllrailError(f"the sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {at:g} Hz")
    if np.any(per_vd <= 0) or np.any(per_vdd <= 0):
        raise IllrailError("an output current magnitude is zero or negative")
    log_f = np.log10(frequency)
    signal = np.interp(math.log10(at), log_f, np.log10(per_vd))
    supply = np.interp(math.log10(at), log_f, np.log10(per_vdd))
    return 20.0 * float(signal - supply)


def worst_psrr(figures):
    """The least PSRR over the common-mode levels, as (vcm, dB); figures maps each level to its dB."""
    if not figures:
        raise IllrailError("no PSRR figures")
    level = min(figures, key=lambda key: figures[key])
    return level, figures[level]


STARTUP_BAND = 0.05


def startup_figures(time, v_ref, v_steady, ramp, band=STARTUP_BAND):
    """The reference's error at the end of the run against its steady value, in percent, and its settling time.

    The settling time runs from the end of the ramp to the last moment outside the band; it is None when the
    reference is outside the band at the end of the run."""
    time, v_ref = np.asarray(time, dtype=float), np.asarray(v_ref, dtype=float)
    if not v_steady > 0:
        raise IllrailError(f"the steady drop across the reference resistor is {v_steady:g} V, so the reference is not running at VDD")
    if np.any(np.diff(time) <= 0):
        raise IllrailError("the time points are not ascending")
    if not time[-1] > ramp:
        raise IllrailError(f"the run ends at {time[-1]:g} s, before the end of the ramp at {ramp:g} s")
    error = np.abs(v_ref / v_steady - 1.0)
    return 100.0 * float(error[-1]), settling(time, error, ramp, band)


def settling(time, error, ramp, band):
    """Time from the end of the ramp to the last moment outside the band, or None when the end is outside it."""
    if error[-1] > band:
        return None
    outside = np.nonzero((time >= ramp) & (error > band))[0]
    return 0.0 if len(outside) == 0 else float(time[outside[-1] + 1] - ramp)


STARTUP_BIAS_NETS = ("bias1", "bias2", "biasn", "biasp")


def startup_bias_figures(time, levels, steady, ramp, band=STARTUP_BAND):
    """Each bias net's error at the end of the run against its level at VDD, in percent, and its settling time.

    levels maps each net to its waveform and steady to its level at the operating point. The result maps each
    net to (error_pct, settle), where settle is None when the net ends outside the band."""
    time = np.asarray(time, dtype=float)
    if not levels or set(levels) != set(steady):
        raise IllrailError(f"the bias waveforms ({', '.join(levels) or 'none'}) and steady levels "
                           f"({', '.join(steady) or 'none'}) name different nets")
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)):
        raise IllrailError("the time column holds fewer than two points or a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise IllrailError("the time points are not ascending")
    if not time[-1] > ramp:
        raise IllrailError(f"the run ends at {time[-1]:g} s, before the end of the ramp at {ramp:g} s")

    # compare each net with its own level
    found = {}
    for net, values in levels.items():
        values, level = np.asarray(values, dtype=float), float(steady[net])
        if not (math.isfinite(level) and level > 0):
            raise IllrailError(f"the steady level of {net} is {level:g} V, not a positive voltage to compare with")
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise IllrailError(f"the {net} waveform differs in length from the time column or holds a value "
                               f"that is not finite")
        error = np.abs(values / level - 1.0)
        found[net] = (100.0 * float(error[-1]), settling(time, error, ramp, band))
    return found


def greatest_bias_error(found):
    """The net with the greatest error at the end of the run, as (net, error_pct); the first one wins a tie."""
    if not found:
        raise IllrailError("no bias levels to judge")
    net = max(found, key=lambda name: found[name][0])
    return net, found[net][0]


def crossings(time, values, level):
    """Times at which the values cross a level, interpolated linearly, in order."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise IllrailError(f"the time and value columns differ in shape ({time.shape} and {values.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and math.isfinite(level)):
        raise IllrailError("a time, value or level is not finite")

    # A point that sits exactly on the level belongs to neither side, so touching the level is no crossing.
    sides = np.sign(values - level)
    found = []
    last = None
    for index in np.nonzero(sides)[0]:
        if last is not None and sides[index] != sides[last]:
            if index == last + 1:
                share = (level - values[last]) / (values[index] - values[last])
                found.append(float(time[last] + share * (time[index] - time[last])))
            else:
                found.append(float(time[last + 1]))
        last = index
    return found


STEP_TOLERANCE = 1e-3


def waveform(time, values, name, axis="time"):
    """A swept column and one signal as float arrays, refused unless equal in length, finite and ascending."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise IllrailError(f"the {axis} and {name} columns differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise IllrailError(f"a {axis} or {name} point is not finite")
    if np.any(np.diff(time) <= 0):
        raise IllrailError(f"the {axis} points are not ascending")
    return time, values


def held_transitions(time, vd):
    """Every transition of a held input as (start, end, level before, level after)."""
    time, vd = waveform(time, vd, "vd")

    # group the moving points into transitions
    moving = np.abs(np.diff(vd)) > STEP_TOLERANCE
    found = []
    index = 0
    while index < len(moving):
        if not moving[index]:
            index += 1
            continue
        start = index
        while index < len(moving) and moving[index]:
            index += 1
        found.append((float(time[start]), float(time[index]), float(vd[start]), float(vd[index])))
    return found


def held_windows(time, vd):
    """Every transition of a held input with the end of the hold that follows it, the last at the end of the run."""
    transitions = held_transitions(time, vd)
    stops = [following[0] for following in transitions[1:]] + [float(np.asarray(time, dtype=float)[-1])]
    return [(*transition, stop) for transition, stop in zip(transitions, stops)]


def supply_level(vdd):
    level = float(np.median(np.asarray(vdd, dtype=float)))
    if not level > 0:
        raise IllrailError(f"VDD reads {level:g} V, so the comparator is not powered")
    return level


def reversals(time, q, vd, vdd, within=1e-6):
    """The decision after every change of sign of vd: its crossing count, last crossing, correctness and delay."""
    time, q = np.asarray(time, dtype=float), np.asarray(q, dtype=float)
    if q.shape != time.shape:
        raise IllrailError(f"the q column holds {q.size} points against {time.size} time points")
    supply = supply_level(vdd)
    found = []
    for _, end, before, after, stop in held_windows(time, vd):
        if before * after >= 0:
            continue
        if stop < end + within:
            raise IllrailError(f"the window after the reversal at {end * 1e6:.3f} us is cut short at "
                               f"{stop * 1e6:.3f} us, before {within * 1e6:g} us have passed")
        rising = after > 0
        passed = [moment for moment in crossings(time, q, supply / 2) if end <= moment <= stop]
        last = passed[-1] if passed else None

        # find when q last entered the new level inside the window
        keep = (time >= end) & (time <= stop)
        threshold = 0.9 * supply if rising else 0.1 * supply
        settled = q[keep][-1] > threshold if rising else q[keep][-1] < threshold
        entries = crossings(time[keep], q[keep], threshold)
        entered = entries[-1] if entries else end
        found.append({"time": end, "rising": rising, "count": len(passed), "last": last,
                      "settled_at": entered if settled else None,
                      "correct": bool(len(passed) == 1 and settled and entered <= end + within),
                      "delay": (last - end) if last is not None else stop - end})
    if not found:
        raise IllrailError("vd never changes sign, so the run holds no decision")
    return found


def false_edges(time, q, vd, vdd):
    """Crossings of VDD/2 by q after every step of vd that keeps its sign, up to the next step, and the
    largest move of q toward the other level in those windows, as a share of VDD."""
    time, q = np.asarray(time, dtype=float), np.asarray(q, dtype=float)
    if q.shape != time.shape:
        raise IllrailError(f"the q column holds {q.size} points against {time.size} time points")
    supply = supply_level(vdd)
    count, peak, steps = 0, 0.0, 0
    for start, _, before, after, stop in held_windows(time, vd):
        if before * after <= 0:
            continue
        steps += 1
        keep = (time >= start) & (time <= stop)
        count += sum(1 for moment in crossings(time, q, supply / 2) if start <= moment <= stop)

        # q sits low for a negative vd and high for a positive one
        toward = q[keep] / supply if after < 0 else 1.0 - q[keep] / supply
        peak = max(peak, float(toward.max()))
    if steps == 0:
        raise IllrailError("vd has no step that keeps its sign, so the run holds no window to judge")
    return count, peak


def decision_correct(reversal_list):
    """1.0 when every reversal is decided correctly, else 0.0."""
    if not reversal_list:
        raise IllrailError("no reversals to judge")
    return 1.0 if all(entry["correct"] for entry in reversal_list) else 0.0


def slower(reversal_list):
    """The greatest delay over the reversals."""
    if not reversal_list:
        raise IllrailError("no reversals to take a delay from")
    return max(entry["delay"] for entry in reversal_list)


def spread_pct(delays):
    """100 (greatest - least) / least over a dict or list of delays."""
    values = list(delays.values()) if isinstance(delays, dict) else list(delays)
    if not values or not all(math.isfinite(value) for value in values):
        raise IllrailError("no delays, or a delay that is not finite")
    least, greatest = min(values), max(values)
    if not least > 0:
        raise IllrailError(f"the least delay is {least:g} s, so the spread is undefined")
    return 100.0 * (greatest - least) / least


def vdsat_at_vgs(table, vgs, length, body):
    """Vdsat against gate voltage at the nearest table length, interpolated in body bias, over arrays."""
    vgs, body = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(body, dtype=float))
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(body))):
        raise IllrailError(f"{table.device}: a gate voltage or body bias is not finite")
    if not length > 0:
        raise IllrailError(f"{table.device}: channel length {length:g} um is not positive")
    at = nearest(table, length)

    # Clamp the gate voltage to the table's range. A device driven outside 0 to VDD in a transient is either off
    # or fully on, and the end values stand for both.
    curves = np.array([np.interp(vgs, table.vgs, table.curve("vdsat", at, bias)) for bias in table.body_biases])
    return between_biases(table, curves, body)


def between_biases(table, curves, body):
    """One value per point from curves taken at every body bias of the table, blended linearly in body bias.

    A body bias outside the table takes the end curve."""
    if len(table.body_biases) == 1:
        return curves[0]

    # blend the two bracketing body biases
    biases = np.array(table.body_biases)
    upper = np.clip(np.searchsorted(biases, body), 1, len(biases) - 1)
    lower = upper - 1
    share = np.clip((body - biases[lower]) / (biases[upper] - biases[lower]), 0.0, 1.0)
    low = np.take_along_axis(curves, lower[np.newaxis], axis=0)[0]
    high = np.take_along_axis(curves, upper[np.newaxis], axis=0)[0]
    return low + share * (high - low)


def channel_length(design, section, name):
    try:
        device = design[section]["devices"][name]
        return float(device["l"]) * int(device.get("series", 1))
    except (KeyError, TypeError, ValueError) as error:
        raise IllrailError(f"the design has no usable length for {section} device {name} ({error!r})") from None


CASCODE_NODES = ("fp1", "fp2", "md", "x", "fn1", "fn2", "bias1", "bias2")
CASCODE_SECTIONS = {"p": "cascode_p", "n": "cascode_n"}


def cascode_voltages(data, suffix):
    """Vds, Vgs and source-body bias by magnitude of each rrgm cascode over a waveform, with the time column.

    Each device maps to (polarity, vds, vgs, body)."""
    names = ["time", "vdd"] + [f"{node}_{suffix}" for node in CASCODE_NODES]
    missing = [name for name in names if name not in data]
    if missing:
        raise IllrailError(f"the waveform lacks the columns {', '.join(missing)}")
    columns = {name.removesuffix(f"_{suffix}"): np.asarray(data[name], dtype=float) for name in names}
    if len({column.shape for column in columns.values()}) != 1:
        raise IllrailError("the waveform's columns differ in length")
    for name in names:
        if not np.all(np.isfinite(data[name])):
            raise IllrailError(f"a point of {name} is not finite")
    fp1, fp2, md, x = columns["fp1"], columns["fp2"], columns["md"], columns["x"]
    fn1, fn2, bias1, bias2, vdd = columns["fn1"], columns["fn2"], columns["bias1"], columns["bias2"], columns["vdd"]

    # Vds, Vgs and body bias by magnitude
    return columns["time"], {"MCP1": ("p", fp1 - md, fp1 - bias1, vdd - fp1),
                             "MCP2": ("p", fp2 - x, fp2 - bias1, vdd - fp2),
                             "MCN1": ("n", md - fn1, bias2 - fn1, fn1),
                             "MCN2": ("n", x - fn2, bias2 - fn2, fn2)}


def cascode_margins(data, suffix, tables, design):
    """Vds - Vdsat of each rrgm cascode over a waveform, as the time column and one array per device."""
    time, devices = cascode_voltages(data, suffix)
    chosen = dict(zip(("n", "p"), tables))
    lengths = {polarity: channel_length(design, "rrgm", section) for polarity, section in CASCODE_SECTIONS.items()}
    return time, {name: vds - vdsat_at_vgs(chosen[polarity], vgs, lengths[polarity], body)
                  for name, (polarity, vds, vgs, body) in devices.items()}


def cascode_headroom(data, suffix, tables, design):
    """The least Vds - Vdsat of the four rrgm cascodes over a waveform, as (volts, device, time)."""
    time, margins = cascode_margins(data, suffix, tables, design)
    worst = None
    for name, margin in margins.items():
        index = int(np.argmin(margin))
        if worst is None or margin[index] < worst[0]:
            worst = (float(margin[index]), name, float(time[index]))
    return worst


def hold_ends(time, vd):
    """The last point of every hold of vd as (index, vd): the point before each step, and the end of the run."""
    time, vd = waveform(time, vd, "vd")
    windows = held_windows(time, vd)
    if not windows:
        raise IllrailError("vd never steps, so the run holds no settled state to judge")
    stops = [windows[0][0]] + [stop for *_, stop in windows]
    levels = [windows[0][2]] + [after for _, _, _, after, _ in windows]
    return [(int(np.searchsorted(time, stop)), level) for stop, level in zip(stops, levels)]


def settled_headroom(data, suffixes, tables, design):
    """The least Vds - Vdsat of the rrgm cascodes at the end of every hold of vd, over the levels.

    Returns a dict of the margin in volts, the device, the level's suffix, and the time and vd of the hold's end."""
    missing = [name for name in ("time", "vd") if name not in data]
    if missing:
        raise IllrailError(f"the waveform lacks the columns {', '.join(missing)}")
    ends = hold_ends(data["time"], data["vd"])
    worst = None
    for suffix in suffixes:
        time, margins = cascode_margins(data, suffix, tables, design)
        for name, margin in margins.items():
            for index, level in ends:
                if worst is None or margin[index] < worst["margin"]:
                    worst = {"margin": float(margin[index]), "device": name, "suffix": suffix,
                             "time": float(time[index]), "vd": level}
    if worst is None:
        raise IllrailError("no common-mode level to judge")
    return worst


def device_size(design, section, name):
    """Width and channel length in um of one device of the design file."""
    length = channel_length(design, section, name)
    try:
        width = float(design[section]["devices"][name]["w"])
    except (KeyError, TypeError, ValueError) as error:
        raise IllrailError(f"the design has no usable width for {section} device {name} ({error!r})") from None
    if not width > 0 or not length > 0:
        raise IllrailError(f"{section} device {name} is {width:g}/{length:g} um, not a positive size")
    return width, length


def saturated_density(table, gate, length, body):
    """The table's current per square at Vds = 1 V over arrays of gate voltage and body bias, at the nearest length.

    Curves are blended in log current, as in Table.density_at_vgs."""
    gate, body = np.broadcast_arrays(np.asarray(gate, dtype=float), np.asarray(body, dtype=float))
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(body))):
        raise IllrailError(f"{table.device}: a gate voltage or body bias is not finite")
    at = nearest(table, length)

    # A gate voltage under the rising part of the sweep, negative ones included, takes the lowest current of that
    # part and one above VDD the top, which np.interp does at its ends. A body bias outside the table takes the end
    # curve, so a forward-biased junction counts as no body bias.
    logs = []
    for bias in table.body_biases:
        gates, densities = table.rising_curve(at, bias)
        logs.append(np.interp(gate, gates, np.log(densities)))
    return np.exp(between_biases(table, np.array(logs), body))


def width_factors(table, width, length, gate):
    """Table.width_factor over an array of gate voltages, interpolated between the table's gate points."""
    gate = np.asarray(gate, dtype=float)
    points = np.array([table.width_factor(width, length, value) for value in table.vgs])
    return np.interp(gate, table.vgs, points)


def terminal_current(table, width, length, vds, vgs, body):
    """Drain current by magnitude of a device from its terminal voltages, as the forward less the reverse term.

    W/L (F(Vgs, Vsb) - F(Vgd, Vdb)) with F the table's saturated current per square and its width correction,
    all voltages as magnitudes, so a negative result flows from drain to source."""
    vds, vgs, body = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vds, vgs, body)))
    forward = saturated_density(table, vgs, length, body) * width_factors(table, width, length, vgs)
    reverse = saturated_density(table, vgs - vds, length, body + vds) * width_factors(table, width, length, vgs - vds)
    return width / length * (forward - reverse)


def cascode_currents(data, suffix, tables, design):
    """Drain current of each rrgm cascode over a waveform, as the time column and one array per device."""
    time, devices = cascode_voltages(data, suffix)
    chosen = dict(zip(("n", "p"), tables))
    sizes = {polarity: device_size(design, "rrgm", section) for polarity, section in CASCODE_SECTIONS.items()}
    return time, {name: terminal_current(chosen[polarity], *sizes[polarity], vds, vgs, body)
                  for name, (polarity, vds, vgs, body) in devices.items()}


def least_cascode_current(data, suffixes, tables, design):
    """The least drain current of the rrgm cascodes over the waveforms of every level, as a dict of the current
    in amperes, the device, the level's suffix and the time."""
    worst = None
    for suffix in suffixes:
        time, currents = cascode_currents(data, suffix, tables, design)
        for name, current in currents.items():
            index = int(np.argmin(current))
            if worst is None or current[index] < worst["current"]:
                worst = {"current": float(current[index]), "device": name, "suffix": suffix,
                         "time": float(time[index])}
    if worst is None:
        raise IllrailError("no common-mode level to judge")
    return worst


def sized_floor(design, corner):
    """d in amperes, the floor current that the folding sources carry above 2I: the fold floor times the
    corner's unit current from the sizing."""
    try:
        share = float(design["rrgm"]["fold_floor"])
    except (KeyError, TypeError, ValueError) as error:
        raise IllrailError(f"the design has no usable rrgm fold_floor ({error!r})") from None
    corners = design["rrgm"].get("corners", {})
    if corner not in corners:
        raise IllrailError(f"the design has no rrgm sizing at corner {corner}, so its floor current d is unknown; "
                           f"run 'illrail size'")
    try:
        unit = float(corners[corner]["unit_ua"])
    except (KeyError, TypeError, ValueError) as error:
        raise IllrailError(f"the design has no usable rrgm unit_ua at corner {corner} ({error!r})") from None
    if not (math.isfinite(share) and math.isfinite(unit) and share > 0 and unit > 0):
        raise IllrailError(f"the floor current at {corner} is {share:g} times {unit:g} uA, not a positive current")
    return share * unit * 1e-6


def bias_kicks(data, suffixes, nets):
    """Every excursion of each net from its value just before a step of vd, the greatest within each hold."""
    names = ["time", "vd"] + [f"{net}_{suffix}" for suffix in suffixes for net in nets]
    missing = [name for name in names if name not in data]
    if missing:
        raise IllrailError(f"the waveform lacks the columns {', '.join(missing)}")
    time, vd = waveform(data["time"], data["vd"], "vd")
    windows = held_windows(time, vd)
    if not windows:
        raise IllrailError("vd never steps, so the run holds no kick")

    # each step's window runs until the next step begins
    found = []
    for start, _, before, after, stop in windows:
        anchor = int(np.searchsorted(time, start))
        keep = (time >= start) & (time <= stop)
        for suffix in suffixes:
            for net in nets:
                _, values = waveform(time, data[f"{net}_{suffix}"], f"{net}_{suffix}")
                excursion = values[keep] - values[anchor]
                index = int(np.argmax(np.abs(excursion)))
                found.append({"net": net, "suffix": suffix, "step": start, "before": before, "after": after,
                              "kick": float(excursion[index]), "after_s": float(time[keep][index] - start)})
    return found


def greatest_kicks(found, nets):
    """The entry of the greatest kick by magnitude for each net."""
    worst = {}
    for net in nets:
        entries = [entry for entry in found if entry["net"] == net]
        if not entries:
            raise IllrailError(f"no kick of {net} was measured")
        worst[net] = max(entries, key=lambda entry: abs(entry["kick"]))
    return worst


def greatest_kick(worst):
    """The entry of the greatest kick by magnitude over the nets of greatest_kicks."""
    if not worst:
        raise IllrailError("no kick was measured")
    return max(worst.values(), key=lambda entry: abs(entry["kick"]))


def trip_point(x, y, vdd):
    """The x at which the inverter's output crosses VDD/2 on a DC sweep of its input."""
    x, y = waveform(x, y, "y", axis="x")
    found = crossings(x, y, supply_level(vdd) / 2)
    if len(found) != 1:
        raise IllrailError(f"y crosses VDD/2 {len(found)} times on the sweep of x, not once")
    return found[0]


def inverter_margins(states, tables, design):
    """The least Vds - Vdsat in mV of the starved inverter's driving device, MD1 for vd > 0 and MD2 for vd < 0."""
    table_n, table_p = tables
    length_n = channel_length(design, "rrcomp", "MD1")
    length_p = channel_length(design, "rrcomp", "MD2")
    margins = {"md1_margin_mv": [], "md2_margin_mv": []}
    for name, state in states.items():
        missing = [key for key in ("vd", "x", "y", "ps", "ns", "vdd") if key not in state]
        if missing:
            raise IllrailError(f"state {name} lacks {', '.join(missing)}")
        vd, x, y, ps, ns, vdd = (float(state[key]) for key in ("vd", "x", "y", "ps", "ns", "vdd"))
        if vd > 0:
            vdsat = float(vdsat_at_vgs(table_n, x - ns, length_n, ns))
            margins["md1_margin_mv"].append(1e3 * ((y - ns) - vdsat))
        elif vd < 0:
            vdsat = float(vdsat_at_vgs(table_p, ps - x, length_p, vdd - ps))
            margins["md2_margin_mv"].append(1e3 * ((ps - y) - vdsat))
        else:
            raise IllrailError(f"state {name} has vd = 0, so neither side of the inverter drives")
    for key, values in margins.items():
        if not values:
            side = "positive" if key.startswith("md1") else "negative"
            raise IllrailError(f"no state with a {side} vd, so {key} cannot be read")
    return {key: min(values) for key, values in margins.items()}


def starve_margin(states, table_n, design):
    """The least Vds - Vdsat in mV of the starving source MD7 over the states with vd > 0, where y sits low."""
    length = channel_length(design, "rrcomp", "MD7")
    margins = []
    for name, state in states.items():
        if "ns" not in state or "biasn" not in state or "vd" not in state:
            raise IllrailError(f"state {name} lacks vd, ns or biasn")
        if state["vd"] > 0:
            vdsat = float(vdsat_at_vgs(table_n, float(state["biasn"]), length, 0.0))
            margins.append(1e3 * (float(state["ns"]) - vdsat))
    if not margins:
        raise IllrailError("no state with a positive vd, so the margin of MD7 cannot be read")
    return min(margins)


OFFSET_RESOLUTION = 1e-5


def offset_from_trials(vd, q, vdd, resolution=OFFSET_RESOLUTION):
    """The vd at which q crosses VDD/2, as the midpoint of the narrowest bracket of a bisection's trials."""
    vd, q = np.asarray(vd, dtype=float), np.asarray(q, dtype=float)
    if vd.shape != q.shape or vd.ndim != 1 or len(vd) < 2:
        raise IllrailError("the vd and q columns differ in shape or hold fewer than two trials")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(q))):
        raise IllrailError("a trial's vd or q is not finite")
    half = supply_level(vdd) / 2
    high = q > half
    if not np.any(high) or np.all(high):
        side = "above" if np.all(high) else "below"
        raise IllrailError(f"q stays {side} VDD/2 from vd = {vd.min() * 1e3:g} to {vd.max() * 1e3:g} mV, "
                           f"so the search range holds no crossing")

    # every trial with q high must lie above every trial with q low
    lower, upper = float(vd[~high].max()), float(vd[high].min())
    if lower >= upper:
        raise IllrailError(f"q is high at vd = {upper * 1e3:g} mV but low at {lower * 1e3:g} mV, "
                           f"so it does not rise once with vd")
    if upper - lower > resolution:
        raise IllrailError(f"the last bracket is {(upper - lower) * 1e6:.1f} uV wide, more than the "
                           f"{resolution * 1e6:g} uV that the search must reach")
    return (lower + upper) / 2, upper - lower


def return_ratio(tv, ti):
    """Middlebrook's return ratio (Tv Ti - 1) / (Tv + Ti + 2) from the voltage and current injections."""
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise IllrailError(f"the voltage and current injections differ in shape ({tv.shape} and {ti.shape})")
    denominator = tv + ti + 2
    if np.any(denominator == 0) or not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise IllrailError("the injection results are not finite or give Tv + Ti = -2")
    return (tv * ti - 1) / denominator


def phase_margin_deg(frequency, loop):
    """The phase margin in degrees where the return ratio first falls through unity gain, and that frequency."""
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise IllrailError("the frequency and loop columns differ in shape or hold fewer than two points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise IllrailError("the frequency sweep is not ascending from above zero")
    magnitude = np.abs(loop)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise IllrailError("the loop gain is zero or not finite at a point of the sweep")
    if not magnitude[0] > 1:
        raise IllrailError(f"the loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, not above one")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise IllrailError(f"the loop gain stays above one up to {frequency[-1]:g} Hz")

    # interpolate the unity crossing in log frequency and log magnitude
    high = int(below[0])
    low = high - 1
    log_f, log_m = np.log10(frequency), np.log10(magnitude)
    share = log_m[low] / (log_m[low] - log_m[high])
    at = log_f[low] + share * (log_f[high] - log_f[low])
    phase = np.unwrap(np.angle(loop))
    angle = phase[low] + share * (phase[high] - phase[low])
    return 180.0 + math.degrees(angle), float(10 ** at)
