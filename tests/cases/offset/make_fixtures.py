# Synthetic offset searches for the offset post tests

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 3.3
RANGE = 0.1
SHARPNESS = 1e-6


def output(vd, offset):
    return VDD / 2 * (1 + np.tanh((vd - offset) / SHARPNESS))


def search(offset, halvings):
    """The trials of the testbench's bisection: both ends of the range, then one trial per halving."""
    low, high = -RANGE, RANGE
    trials = [(low, output(low, offset)), (high, output(high, offset))]
    for _ in range(halvings):
        middle = (low + high) / 2
        level = output(middle, offset)
        trials.append((middle, level))
        if level > VDD / 2:
            high = middle
        else:
            low = middle
    return trials


def write(folder, trials):
    folder = HERE / folder
    folder.mkdir(exist_ok=True)
    lines = ["vd q vdd"] + [f"{vd:.6g} {q:.6g} {VDD:g}" for vd, q in trials]
    (folder / "offset.txt").write_text("\n".join(lines) + "\n")


def main():
    # offsets of either sign, found to the testbench's depth of 16 halvings
    write("positive", search(1.234e-3, 16))
    write("negative", search(-4.321e-3, 16))

    # 14 halvings leave a bracket of 12.2 uV, just past the 10 uV that the post accepts
    write("shallow", search(1.234e-3, 14))

    # an offset beyond the search range, so q is high at every trial
    write("no_crossing", search(-0.15, 16))

    # a run whose output stopped in the middle of a line
    write("garbled", search(1.234e-3, 16))
    path = HERE / "garbled" / "offset.txt"
    lines = path.read_text().splitlines()
    lines[6] = lines[6].rsplit(" ", 1)[0] + " 3.3e"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote the offset fixtures in {HERE}")


if __name__ == "__main__":
    main()
