# Process kits

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from illrail.errors import IllrailError


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    subckt: str
    pelgrom_mv_um: float
    inversion_cap_ff_um2: float = 0.0


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Kit:
    name: str
    models: str
    devices: dict
    min_width: float
    max_length: float
    min_length: float
    grid: float
    lengths: tuple
    body_biases: tuple
    table_width: float
    table_vds: float
    widths: tuple
    width_lengths: tuple
    limits: str
    resistor: str = ""
    resistor_width: float = 0.0
    vdd: float = 3.3
    design: str = "rrcomp"
    extra: dict = field(default_factory=dict)

    def device(self, polarity):
        return self.devices[polarity]

    def model_path(self):
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        path = Path(root) / self.models
        if not path.exists():
            raise IllrailError(f"kit {self.name}: model library {path} not found (is PDK_ROOT set?)")
        return path

    def model_lines(self, corner, mismatch=False):
        """The library call for a corner, with the passive corner written out where it is not typical."""
        path = self.model_path()
        section = corner.process + ("_mm" if mismatch else "")
        if corner.res == "typ" and corner.cap == "typ":
            return [f".lib {path} {section}"]
        # The kit pairs its res and cap corners with typical transistors only, so the section is unrolled here.
        match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
        if match is None:
            raise IllrailError(f"kit {self.name}: {path} has no section {section}")
        lines = []
        for line in match.group(1).splitlines():
            words = line.split()
            if not words or not line.startswith("."):
                continue
            if words[0] == ".include":
                name = words[1].strip("\"'")
                name = name.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
                name = name.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
                target = path.parent / name
                if not target.exists():
                    raise IllrailError(f"kit {self.name}: {target} not found for corner {corner.name}")
                lines.append(f".include {target}")
            else:
                lines.append(line)
        return lines


SKY130 = Kit(
    name="sky130",
    models="sky130A/libs.tech/combined/sky130.lib.spice",
    devices={
        # Pelgrom A_VT of a pair: the model library's tt_mm section draws each device's threshold
        # with 8.2 mV um (n) and 12 mV um (p) over the square root of its area, and the difference
        # of two devices is sqrt(2) times that. The gate capacitance per area is the model's cgg of a
        # 10 by 10 um device at 2 V across it with drain, source and body tied, at tt.
        "n": Device("nfet_g5v0d10v5", "n", "sky130_fd_pr__nfet_g5v0d10v5", 11.6, 2.82),
        "p": Device("pfet_g5v0d10v5", "p", "sky130_fd_pr__pfet_g5v0d10v5", 17.0, 2.74),
    },
    min_width=0.42,
    max_length=20.0,
    min_length=0.5,
    grid=0.01,
    lengths=(0.5, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0),
    body_biases=(0.0, 0.5, 1.0, 1.5, 2.0, 2.5),
    table_width=4.0,
    table_vds=1.0,
    widths=(0.42, 1.0, 2.0, 4.0, 8.0, 16.0),
    width_lengths=(1.0, 4.0, 10.0, 20.0),
    limits="signoff/rrcomp_sky130.limits.toml",
    resistor="sky130_fd_pr__res_high_po_0p35",
    resistor_width=0.35,
)

KITS = {"sky130": SKY130}


def get(name):
    try:
        return KITS[name]
    except KeyError:
        raise IllrailError(f"kit '{name}' is not supported (supported: {', '.join(sorted(KITS))})") from None


def corners(kit, root="."):
    """The corners of the locked table, in its order."""
    path = Path(root) / kit.limits
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise IllrailError(f"limits file {path} not found; copy it from the lock first") from None
    except tomllib.TOMLDecodeError as error:
        raise IllrailError(f"limits file {path} cannot be read: {error}") from None
    if data.get("kit") != kit.name:
        raise IllrailError(f"limits file {path} is for kit '{data.get('kit')}', not '{kit.name}'")
    found = [corner_entry(entry, f"limits file {path}") for entry in data.get("corner", [])]
    if not found:
        raise IllrailError(f"limits file {path} has no corners")
    return found


def corner_entry(entry, source):
    try:
        passives = (entry.get("res", "typ"), entry.get("cap", "typ"))
        if any(value not in ("typ", "high", "low") for value in passives):
            raise ValueError(f"res and cap must be typ, high or low, not {passives}")
        return Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]), *passives)
    except KeyError as error:
        raise IllrailError(f"{source}: corner entry {entry} lacks the key {error}") from None
    except (AttributeError, TypeError, ValueError) as error:
        raise IllrailError(f"{source}: corner entry {entry} cannot be used ({error})") from None


def extra_corners(kit, path, root="."):
    """The [[corner]] entries of another configuration, such as the crossings, that the locked table lacks."""
    path = Path(root) / path
    data = read_configuration(path, f"corner file {path}")

    # The kit may sit in the file itself or in the file it includes, as in the crossings.
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise IllrailError(f"corner file {path}: include must name a file or a list of files, not {included!r}")
    named = {data["kit"]} if "kit" in data else set()
    for name in included:
        found = read_configuration(Path(root) / name, f"file {name} included by {path}").get("kit")
        if found is not None:
            named.add(found)
    if len(named) > 1:
        raise IllrailError(f"corner file {path} and the files it includes name several kits: {', '.join(sorted(named))}")
    named = named.pop() if named else None
    if named is None:
        raise IllrailError(f"corner file {path} names no kit, nor does a file it includes")
    if named != kit.name:
        raise IllrailError(f"corner file {path} is for kit '{named}', not '{kit.name}'")

    entries = data.get("corner", [])
    if not isinstance(entries, list) or not entries:
        raise IllrailError(f"corner file {path} has no [[corner]] entries")
    found = [corner_entry(entry, f"corner file {path}") for entry in entries]

    # refuse a name that is given twice or that a locked corner already holds
    locked = {corner.name for corner in corners(kit, root)}
    names = [corner.name for corner in found]
    for name in names:
        if names.count(name) > 1:
            raise IllrailError(f"corner file {path} gives corner {name} more than once")
        if name in locked:
            raise IllrailError(f"corner file {path}: corner {name} is already a corner of the limits file {kit.limits}")
    return found


def read_configuration(path, label):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise IllrailError(f"{label} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise IllrailError(f"{label} cannot be read: {error}") from None
