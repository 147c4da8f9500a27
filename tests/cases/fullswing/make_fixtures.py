# Synthetic full-swing waveforms for the fullswing post tests

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 3.3
STEP = 20e-9
RAMP = 1e-9
EDGE = 10e-9
START = 2e-6
REVERSAL = START + RAMP
END = 3.5e-6

# held vd and final vd of cases 1 to 4, and whether q must rise
CASES = {"1": (3.2, -0.04, False), "2": (-3.2, 0.04, True), "3": (3.2, -0.04, False), "4": (-3.2, 0.04, True)}


def edge(delay_ns, before, after):
    crossing = REVERSAL + delay_ns * 1e-9
    return [(crossing - EDGE / 2, before), (crossing + EDGE / 2, after)]


def clean(number, delay_ns):
    rising = CASES[number][2]
    return edge(delay_ns, 0.0, VDD) if rising else edge(delay_ns, VDD, 0.0)


def bounce(number, first_ns, back_ns, last_ns):
    # cross VDD/2, come back over it and cross again, so three crossings
    rising = CASES[number][2]
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return edge(first_ns, low, high) + edge(back_ns, high, low) + edge(last_ns, low, high)


def creep(number, reach_ns):
    # leave the old rail 100 ns after the reversal and reach the new level (10% of VDD from the rail) at reach_ns
    rising = CASES[number][2]
    old, level, rail = (0.0, 0.9 * VDD, VDD) if rising else (VDD, 0.1 * VDD, 0.0)
    return [(REVERSAL + 100e-9, old), (REVERSAL + reach_ns * 1e-9, level), (REVERSAL + (reach_ns + 100) * 1e-9, rail)]


def time_points(end, outputs):
    # Put every corner of the inputs and outputs on the time axis, so linear interpolation reads the edges exactly.
    corners = [START, START + RAMP / 2, REVERSAL] + [moment for corners in outputs.values() for moment, _ in corners]
    points = np.unique(np.round(np.concatenate([np.arange(0.0, end + STEP / 2, STEP), corners]), 15))
    return points[points <= end + 1e-15]


def columns_of(outputs, end=END, held=()):
    """Columns of one run; outputs maps each case number to the corners of its q, held lists cases whose vd stays."""
    time = time_points(end, outputs)
    columns = {"time": time, "vdd": np.full_like(time, VDD)}
    for number, (before, after, rising) in CASES.items():
        corners = [(0.0, 0.0 if rising else VDD)] + outputs[number]
        columns[f"q_{number}"] = np.interp(time, [moment for moment, _ in corners], [level for _, level in corners])
        final = before if number in held else after
        columns[f"vd_{number}"] = np.interp(time, [0.0, START, REVERSAL], [before, before, final])
    return columns


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def clean_outputs(delays_ns=(100, 120, 180, 90)):
    return {number: clean(number, delay) for number, delay in zip(CASES, delays_ns)}


RUNS = {"clean": (clean_outputs(), END),
        "bounce": (dict(clean_outputs(), **{"3": bounce("3", 60, 100, 200)}), END),
        "late": (dict(clean_outputs(), **{"2": creep("2", 1001)}), END),
        "early": (dict(clean_outputs(), **{"2": creep("2", 999)}), END),
        "cut_short": (clean_outputs(), 2.5e-6)}


def main():
    # write one run per folder
    for name, (outputs, end) in RUNS.items():
        (HERE / name).mkdir(exist_ok=True)
        write(HERE / name / "fullswing.txt", columns_of(outputs, end))


if __name__ == "__main__":
    main()
