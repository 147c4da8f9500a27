# Netlists and symbols from templates

from pathlib import Path

import jinja2

from illrail.errors import IllrailError
from illrail.sizing import check_bins

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("illrail", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

# pin direction for each port name
DIRECTIONS = {"vdd": "inout", "vss": "inout", "inp": "in", "inn": "in", "biasn": "in", "biasp": "in",
              "fp1": "inout", "fp2": "inout", "fn1": "inout", "fn2": "inout"}
LEFT = ("inp", "inn", "biasn", "biasp", "vdd", "vss")


def models(kit):
    return {device.name: device.subckt for device in kit.devices.values()}


def check(kit, design):
    for name, device in design["rrin"]["devices"].items():
        check_bins(kit, name, device["w"] / device["units"], device["l"])
    known = set(design["rrin"]["devices"])
    for row in design["rrin"]["instances"]:
        if row["device"] not in known:
            raise IllrailError(f"instance {row['name']} names an unknown device {row['device']}")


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
    params = render("params.spice.j2", source=source, unit_current_ua=design["unit_current_ua"], devices=cell["devices"])
    return {"rrin.spice": rrin, "rrcomp.params.spice": params}


def symbol(design, source, cell="rrin"):
    ports = design[cell]["ports"]
    unknown = [port for port in ports if port not in DIRECTIONS]
    if unknown:
        raise IllrailError(f"{cell}: no pin direction for {', '.join(unknown)}")
    left = [port for port in ports if port in LEFT]
    right = [port for port in ports if port not in LEFT]
    height = 20 * (max(len(left), len(right)) + 1)

    # keep the port order of the netlist, because xschem lists the pins in file order
    pins = [{"name": port, "dir": DIRECTIONS[port], "left": port in LEFT,
             "y": -height // 2 + 20 * ((left if port in LEFT else right).index(port) + 1)} for port in ports]
    return render("symbol.sym.j2", source=source, half_width=80, height=height, pins=pins)


def write(files, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
