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
