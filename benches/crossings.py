# rrin testbench at the corner crossings

import os
import re
import sys
from pathlib import Path

from illrail import benches, ngspice
from illrail.errors import IllrailError

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# name, process, temperature, supply
CROSSINGS = [
    ("ss_cold", "ss", -20, 3.3),
    ("ff_hot_low_supply", "ff", 85, 3.0),
    ("sf_cold", "sf", -20, 3.3),
    ("sf_hot", "sf", 85, 3.3),
    ("fs_cold", "fs", -20, 3.3),
    ("fs_hot", "fs", 85, 3.3),
]


def deck(process, temp, vdd):
    title, body = (ROOT / "benches" / "rrin.sp").read_text().split("\n", 1)
    body = body.replace("../cells/", f"{ROOT}/cells/")
    body, count = re.subn(r"(?m)^(\.param vdd=)3\.3\b", rf"\g<1>{vdd}", body)
    if count != 1:
        raise IllrailError("the rrin testbench no longer sets vdd in one .param line")
    return f"{title}\n.lib {MODELS} {process}\n.option temp={temp}\n.include {ROOT}/cells/sky130/rrin.spice\n{body}"


def main():
    folder = ROOT / "build" / "crossings"
    print(f"{'crossing':20s} {'gm 0.5 V':>9s} {'gm 1.65 V':>9s} {'gm 2.8 V':>9s} {'var_pct':>8s}")
    failed = False
    for name, process, temp, vdd in CROSSINGS:
        try:
            run = ngspice.run(deck(process, temp, vdd), folder / name, "rrin")
            vcm, gm = benches.read_curve(run / "rrin_gm.txt")
            levels = [float(gm[abs(vcm - level).argmin()]) for level in (0.5, 1.65, 2.8)]
            figure = benches.variation_pct(vcm, gm)
        except IllrailError as error:
            print(f"{name:20s} failed: {error}")
            failed = True
            continue
        print(f"{name:20s} {levels[0]:9.3f} {levels[1]:9.3f} {levels[2]:9.3f} {figure:8.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
