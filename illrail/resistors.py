# Resistor tables from ngspice runs

import json
import math
from pathlib import Path

from illrail import benches, ngspice
from illrail import kit as kits
from illrail.errors import IllrailError

LENGTHS = (10.0, 40.0)
CURRENT = 1e-6


def deck(kit, corner):
    """Two segments of the kit's resistor, each carrying a known current, at one corner."""
    lines = [f"* {kit.resistor} at {corner.name}", *kit.model_lines(corner), f".option temp={corner.temp:g}"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"i{index} 0 t{index} {CURRENT:g}")
        lines.append(f"x{index} t{index} 0 0 {kit.resistor} l={length:g}")
    names = " ".join(f"v(t{index})" for index in range(len(LENGTHS)))
    lines += [".control", "set num_threads=1", "op", f"print {names} > resistor.txt", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_op(path, count):
    """The segment voltages that a print of the operating point wrote."""
    path = Path(path)
    if not path.exists():
        raise IllrailError(f"resistor output {path} not found")
    names = [f"v(t{index})" for index in range(count)]
    try:
        values = benches.read_values(path.read_text(), names)
    except IllrailError as error:
        raise IllrailError(f"resistor output {path}: {error}") from None
    return [values[name] for name in names]


def fit(voltages):
    """Head and per-um resistance, in ohm, from the two segment voltages."""
    short, long = (voltage / CURRENT for voltage in voltages)
    per_um = (long - short) / (LENGTHS[1] - LENGTHS[0])
    head = short - per_um * LENGTHS[0]
    if not per_um > 0:
        raise IllrailError(f"resistance does not rise with length ({short:.1f} ohm at {LENGTHS[0]:g} um, "
                           f"{long:.1f} ohm at {LENGTHS[1]:g} um)")
    return head, per_um


def path_for(folder, corner):
    return Path(folder) / f"res_{corner}.json"


def build(kit, root=".", folder=None, force=False):
    folder = Path(folder or Path(root) / "build" / "tables" / kit.name)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in kits.corners(kit, root):
        target = path_for(folder, corner.name)
        if target.exists() and not force:
            continue
        print(f"tables: {kit.resistor} at {corner.name}", flush=True)
        run = ngspice.run(deck(kit, corner), folder / "runs" / f"res_{corner.name}", "resistor")
        head, per_um = fit(read_op(run / "resistor.txt", len(LENGTHS)))
        target.write_text(json.dumps({"model": kit.resistor, "width_um": kit.resistor_width, "corner": corner.name,
                                      "res": corner.res, "temp": corner.temp, "head_ohm": head,
                                      "per_um_ohm": per_um}, indent=1) + "\n")
    return folder


class Resistor:
    """One corner's resistor: R = head + per_um * length for each segment."""

    def __init__(self, data, source="resistor table"):
        try:
            self.model = data["model"]
            self.corner = data["corner"]
            self.head = float(data["head_ohm"])
            self.per_um = float(data["per_um_ohm"])
        except (KeyError, TypeError, ValueError) as error:
            raise IllrailError(f"{source}: not a resistor table ({error})") from None
        if not self.per_um > 0 or not math.isfinite(self.head):
            raise IllrailError(f"{source}: resistance per um of {self.per_um} is not usable")

    def segment(self, length):
        return self.head + self.per_um * length

    def length_for(self, resistance):
        return (resistance - self.head) / self.per_um


def load_all(kit, root=".", folder=None):
    folder = Path(folder or Path(root) / "build" / "tables" / kit.name)
    found = {}
    for corner in kits.corners(kit, root):
        path = path_for(folder, corner.name)
        if not path.exists():
            raise IllrailError(f"resistor table {path} not found; run 'illrail tables' first")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise IllrailError(f"resistor table {path} is garbled: {error}") from None
        found[corner.name] = Resistor(data, str(path))
    return found
