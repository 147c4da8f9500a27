# Synthetic comparator waveforms for the rrcomp bench tests

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 3.3
STEP = 2e-9
RAMP = 1e-9
EDGE = 10e-9
END = 8e-6
SCHEDULE = ((0.0, 0.4), (2e-6, -0.04), (4e-6, -0.4), (6e-6, 0.04))
FALL = 2e-6 + RAMP
RISE = 6e-6 + RAMP
SWINGS = {"0p5": 0.2, "1p65": 0.3, "2p8": 0.25}
NODES = {"fp1": 2.8, "fp2": 2.8, "md": 1.65, "bias1": 1.8, "fn1": 0.5, "fn2": 0.5, "bias2": 1.5, "biasn": 1.0,
         "biasp": 2.3}
KICK_DECAY = 20e-9

# Kicks on the bias nets in mV at the steps of 2, 4 and 6 us. bias1 only rises and bias2 only falls, which widens
# the cascodes' room, so the kicks leave the least headroom where it was.
KICKS = {("bias1", "0p5"): (12, 4, 6), ("bias1", "1p65"): (30, 5, 9), ("bias1", "2p8"): (8, 3, 25),
         ("bias2", "0p5"): (-3, -2, -4), ("bias2", "1p65"): (-6, -2, -5), ("bias2", "2p8"): (-4, -3, -12),
         ("biasn", "0p5"): (5, -8, 2), ("biasn", "1p65"): (3, 4, -6), ("biasn", "2p8"): (-2, 7, 1),
         ("biasp", "0p5"): (4, -3, 6), ("biasp", "1p65"): (-5, 2, 20), ("biasp", "2p8"): (-15, 9, -11)}


def time_points(end):
    # Add a point inside and at the end of every input ramp, as the simulator's breakpoints would.
    grid = np.arange(0.0, end + STEP / 2, STEP)
    ramps = [start + share * RAMP for start, _ in SCHEDULE[1:] for share in (0.5, 1.0)]
    points = np.unique(np.round(np.concatenate([grid, ramps]), 15))
    return points[points <= end + 1e-15]


def input_wave(time):
    corners, levels = [0.0], [SCHEDULE[0][1]]
    for start, level in SCHEDULE[1:]:
        corners += [start, start + RAMP]
        levels += [levels[-1], level]
    return np.interp(time, corners, levels)


def kick_wave(time, level, sizes):
    # jump at the end of each input ramp and fall back linearly
    corners, levels = [0.0], [level]
    for (start, _), size in zip(SCHEDULE[1:], sizes):
        corners += [start, start + RAMP, start + RAMP + KICK_DECAY]
        levels += [level, level + size * 1e-3, level]
    return np.interp(time, corners, levels)


def edge(crossing, before, after):
    return [(crossing - EDGE / 2, before), (crossing + EDGE / 2, after)]


def output_wave(time, corners):
    corners = [(0.0, VDD)] + corners
    return np.interp(time, [moment for moment, _ in corners], [level for _, level in corners])


def clean(fall_ns, rise_ns):
    return edge(FALL + fall_ns * 1e-9, VDD, 0.0) + edge(RISE + rise_ns * 1e-9, 0.0, VDD)


def ringing():
    # fall, bounce back over VDD/2 and fall again, so three crossings after the first reversal
    return (edge(FALL + 60e-9, VDD, 0.0) + edge(FALL + 100e-9, 0.0, VDD) + edge(FALL + 140e-9, VDD, 0.0)
            + edge(RISE + 120e-9, 0.0, VDD))


def slow():
    # creep from 0 at 100 ns to 0.95 VDD at 1.5 us, so 0.9 VDD is reached only after 1.4 us
    return edge(FALL + 80e-9, VDD, 0.0) + [(RISE + 100e-9, 0.0), (RISE + 1.5e-6, 0.95 * VDD)]


CASES = {"clean": (clean(80, 120), END),
         "ringing": (ringing(), END),
         "slow": (slow(), END),
         "cut_short": (clean(80, 120), 2.5e-6)}


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    lines = [" ".join(names)] + [" ".join(f"{value:.7g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main():
    # write one decision run per case
    for name, (corners, end) in CASES.items():
        (HERE / name).mkdir(exist_ok=True)
        time = time_points(end)
        vdd = np.full_like(time, VDD)
        columns = {"time": time, "q": output_wave(time, corners), "vd": input_wave(time), "vdd": vdd}
        write(HERE / name / "decision.txt", columns)

    # One recovery file holds a clean, a ringing and a slow decision, one at each level, to keep the fixtures small.
    time = time_points(END)
    outputs = {"0p5": clean(70, 110), "1p65": ringing(), "2p8": slow()}
    columns = {"time": time, "vd": input_wave(time), "vdd": np.full_like(time, VDD)}
    columns.update({f"q_{suffix}": output_wave(time, corners) for suffix, corners in outputs.items()})
    for suffix in outputs:
        nodes = dict(NODES, x=1.65 + SWINGS[suffix] * (1 - 2 * columns[f"q_{suffix}"] / VDD))
        for node in ("bias1", "bias2", "biasn", "biasp"):
            nodes[node] = kick_wave(time, NODES[node], KICKS[node, suffix])
        for node in ("fp1", "fp2", "md", "x", "fn1", "fn2", "bias1", "bias2", "biasn", "biasp"):
            columns[f"{node}_{suffix}"] = np.broadcast_to(nodes[node], time.shape)
    (HERE / "mixed").mkdir(exist_ok=True)
    write(HERE / "mixed" / "recovery.txt", columns)


if __name__ == "__main__":
    main()
