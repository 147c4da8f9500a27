# Start-up fixtures from the startup bench

import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from illrail import benches, ngspice  # noqa: E402
from illrail import kit as kits  # noqa: E402
from illrail.errors import IllrailError  # noqa: E402

HERE = Path(__file__).parent
BENCH = ROOT / "benches" / "startup.sp"
CELLS = ROOT / "cells" / "sky130"
RAMP = 1e-6
STARTUP_ROWS = ("XMSU1 ", "XMSU2 ", "XMSU3 ")
LOW_NET = "bias2"
LOW_SHARE = 0.9


def netlist(without_startup):
    """rrin and rrgm as they stand, or with the start-up branch left out as the fault startup_removed does."""
    text = (CELLS / "rrgm.spice").read_text()
    if without_startup:
        kept = [line for line in text.splitlines() if not line.startswith(STARTUP_ROWS)]
        if len(text.splitlines()) - len(kept) != len(STARTUP_ROWS):
            raise IllrailError(f"{CELLS / 'rrgm.spice'} does not hold exactly one row for each of MSU1, MSU2 and MSU3")
        text = "\n".join(kept) + "\n"
    return (CELLS / "rrin.spice").read_text() + text


def deck(kit, corner, cells):
    """The startup bench as it stands, at one corner, on the 1 us ramp."""
    body = BENCH.read_text().splitlines()[1:]
    lines = [f"* rrgm start-up fixture at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp:g}",
             cells.rstrip("\n")]
    found = False
    for line in body:
        if line.startswith(".param") and re.search(r"\bramp=\S+", line):
            line = re.sub(r"\bramp=\S+", f"ramp={RAMP:g}", line)
            line = re.sub(r"\bvdd=\S+", f"vdd={corner.vdd:g}", line)
            found = True
        lines.append(line)
    if not found:
        raise IllrailError(f"{BENCH} has no .param line that sets ramp")
    return "\n".join(lines) + "\n"


def simulate(kit, corner, without_startup, folder):
    run = ngspice.run(deck(kit, corner, netlist(without_startup)), folder, "startup")
    for name in ("startup.txt", "startup_dc.txt"):
        if not (run / name).exists():
            raise IllrailError(f"the startup bench wrote no {name} in {run}")
    return run


def slow_net(source, target):
    """The intact run with one bias net replaced by a slew from zero that ends short of its steady level."""
    steady = benches.read_point(source / "startup_dc.txt", (f"v_{LOW_NET}",))[f"v_{LOW_NET}"]
    lines = [line for line in (source / "startup.txt").read_text().splitlines() if line.strip()]
    header = lines[0].split()
    column = header.index(f"v_{LOW_NET}")
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    time = rows[:, header.index("time")]
    rows[:, column] = LOW_SHARE * steady * time / time[-1]
    text = " " + " ".join(f"{name:<17s}" for name in header) + "\n"
    text += "".join(" ".join(f"{value: .10e}".ljust(17) for value in row) + "\n" for row in rows)
    target.mkdir(exist_ok=True)
    (target / "startup.txt").write_text(text)
    shutil.copy(source / "startup_dc.txt", target / "startup_dc.txt")
    print(f"wrote {target} ({LOW_NET} ends at {LOW_SHARE * steady:.4f} V against {steady:.4f} V)")


def main():
    kit = kits.get("sky130")
    corners = {corner.name: corner for corner in kits.corners(kit, ROOT)}
    folder = ROOT / "build" / "fixtures" / "startup"

    # run without the start-up branch
    print("running the startup bench at tt without MSU1, MSU2 and MSU3")
    stuck = simulate(kit, corners["tt"], True, folder / "stuck")
    for name in ("startup.txt", "startup_dc.txt"):
        shutil.copy(stuck / name, HERE / "startup_stuck" / name)
    print(f"wrote {HERE / 'startup_stuck'}")

    # run the intact rrgm and slow one bias net down
    print("running the startup bench at tt on the intact rrgm")
    intact = simulate(kit, corners["tt"], False, folder / "intact")
    slow_net(intact, HERE / "startup_bias_low")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except IllrailError as failure:
        print(f"make_startup_fixtures: {failure}", file=sys.stderr)
        sys.exit(1)
