# Netlists and symbols from templates

from pathlib import Path

import jinja2

from illrail.devices import check_bins
from illrail.errors import IllrailError

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("illrail", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

# pin directions of each cell
DIRECTIONS = {
    "rrin": {"vdd": "inout", "vss": "inout", "inp": "in", "inn": "in", "biasn": "in", "biasp": "in",
             "fp1": "inout", "fp2": "inout", "fn1": "inout", "fn2": "inout"},
    "rrgm": {"vdd": "inout", "vss": "inout", "inp": "in", "inn": "in", "out": "out", "biasn": "out", "biasp": "out"},
    "rrcomp": {"vdd": "inout", "vss": "inout", "inp": "in", "inn": "in", "q": "out"},
}
LEFT = {"rrin": ("inp", "inn", "biasn", "biasp", "vdd", "vss"), "rrgm": ("inp", "inn", "vdd", "vss"),
        "rrcomp": ("inp", "inn", "vdd", "vss")}
CELLS = ("rrin", "rrgm", "rrcomp")
TITLES = {"rrgm": "constant-gm, constant-slew transconductor", "rrcomp": "rail-to-rail asynchronous comparator"}


def models(kit):
    return {device.name: device.subckt for device in kit.devices.values()}


def check(kit, design):
    for cell in CELLS:
        for name, device in design[cell]["devices"].items():
            check_bins(kit, f"{cell} {name}", device["w"] / device["units"], device["l"])
        known = set(design[cell]["devices"])
        for row in design[cell]["instances"]:
            if row.get("kind", "mos") == "mos" and row["device"] not in known:
                raise IllrailError(f"{cell} instance {row['name']} names an unknown device {row['device']}")


def render(name, **values):
    try:
        return TEMPLATES.get_template(name).render(**values)
    except jinja2.UndefinedError as error:
        raise IllrailError(f"template {name}: {error}") from None


def netlist(kit, design, source):
    check(kit, design)
    cell = design["rrin"]
    rrin = render("rrin.spice.j2", source=source, ports=cell["ports"], instances=cell["instances"],
                  devices=cell["devices"], models=models(kit))
    transconductor = design["rrgm"]
    rrgm = render("block.spice.j2", source=source, cell="rrgm", title=TITLES["rrgm"], ports=transconductor["ports"],
                  instances=transconductor["instances"], devices=transconductor["devices"],
                  resistor=transconductor["resistor"], models=models(kit))
    comparator = design["rrcomp"]
    rrcomp = render("block.spice.j2", source=source, cell="rrcomp", title=TITLES["rrcomp"], ports=comparator["ports"],
                    instances=comparator["instances"], devices=comparator["devices"], resistor=None, models=models(kit))
    params = render("params.spice.j2", source=source, unit_current_ua=design["unit_current_ua"], devices=cell["devices"],
                    resistor=transconductor["resistor"])
    return {"rrin.spice": rrin, "rrgm.spice": rrgm, "rrcomp.spice": rrcomp, "rrcomp.params.spice": params}


def symbol(design, source, cell="rrin"):
    ports = design[cell]["ports"]
    directions, sides = DIRECTIONS[cell], LEFT[cell]
    unknown = [port for port in ports if port not in directions]
    if unknown:
        raise IllrailError(f"{cell}: no pin direction for {', '.join(unknown)}")
    left = [port for port in ports if port in sides]
    right = [port for port in ports if port not in sides]
    height = 20 * (max(len(left), len(right)) + 1)

    # keep the port order of the netlist, because xschem lists the pins in file order
    pins = [{"name": port, "dir": directions[port], "left": port in sides,
             "y": -height // 2 + 20 * ((left if port in sides else right).index(port) + 1)} for port in ports]
    return render("symbol.sym.j2", source=source, half_width=80, height=height, pins=pins)


def write(files, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
