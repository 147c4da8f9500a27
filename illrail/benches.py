# Figures from testbench output

import math
from pathlib import Path

import numpy as np

from illrail.errors import IllrailError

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
    error_pct = 100.0 * float(error[-1])
    after = time >= ramp
    outside = np.nonzero(after & (error > band))[0]
    if error[-1] > band:
        return error_pct, None
    settle = 0.0 if len(outside) == 0 else float(time[outside[-1] + 1] - ramp)
    return error_pct, settle
