# Decoupling capacitors of the bias nets

import argparse
import json
import math
import sys
from pathlib import Path

from illrail import kit as kits
from illrail.devices import check_bins, inversion_coefficient
from illrail.errors import IllrailError
from illrail.tables import nearest

# net: (instance, polarity, rail that the net is referred to)
NETS = {"bias1": ("CB1", "p", "vdd"), "bias2": ("CB2", "n", "vss"), "biasn": ("CBN", "n", "vss"),
        "biasp": ("CBP", "p", "vdd")}
SATURATED_SHARE = 2 / 3
STRONG_INVERSION = 10.0


def load_record(path, corners):
    """The kicks of a recovery run at every corner, with each net's whole capacitance in that design."""
    path = Path(path)
    data = kits.read_configuration(path, f"kick record {path}")
    try:
        run = data["run"]
        if not isinstance(run, str) or not run.strip():
            raise ValueError("run must name the run that made the kicks")
        before = {net: float(data["net_capacitance_ff"][net]) for net in NETS}
        kicks = {corner: {net: float(data["kick_mv"][corner][net]) for net in NETS} for corner in corners}
    except KeyError as error:
        raise IllrailError(f"kick record {path} lacks {error}") from None
    except (TypeError, ValueError, AttributeError) as error:
        raise IllrailError(f"kick record {path} is garbled: {error}") from None
    for net, value in before.items():
        if not (math.isfinite(value) and value > 0):
            raise IllrailError(f"kick record {path}: the capacitance of {net} must be positive, not {value:g} fF")
    for corner, entry in kicks.items():
        for net, value in entry.items():
            if not (math.isfinite(value) and value > 0):
                raise IllrailError(f"kick record {path}: the kick of {net} at {corner} must be positive, not {value:g} mV")
    return {"run": run, "net_capacitance_ff": before, "kick_mv": kicks}


def gate_area(design_rrin, cells, rows, net):
    """Gate area on a net inside rrgm, rrin included, with the decoupling devices left out, by polarity in um2."""
    area = {"n": 0.0, "p": 0.0}
    for row in design_rrin["instances"]:
        if row["g"] == net:
            device = design_rrin["devices"][row["device"]]
            area[polarity_of(device)] += device["w"] * device["l"]
    for row in rows:
        if row["kind"] == "mos" and row["nets"][1] == net and not row["device"].startswith("decap"):
            device = cells[row["device"]]
            area[polarity_of(device)] += device["w"] * device["l"]
    return area


def polarity_of(device):
    return "p" if device["model"].startswith("pfet") else "n"


def gate_capacitance_ff(kit, area):
    """Capacitance of saturated gates of the given areas, at two thirds of the inversion capacitance."""
    return SATURATED_SHARE * sum(kit.device(polarity).inversion_cap_ff_um2 * value for polarity, value in area.items())


def required_ff(kicks, before_ff, own_ff, target_mv):
    """Decoupling capacitance that brings the greatest kick to the target.

    The charge coupled onto the net is held, so kick x before = target x (own + required), with before the net's
    whole capacitance when the kick was measured and own its capacitance now without the capacitor."""
    if not target_mv > 0:
        raise IllrailError(f"the kick target must be positive, not {target_mv:g} mV")
    if not own_ff > 0:
        raise IllrailError(f"the net's own capacitance must be positive, not {own_ff:g} fF")
    charge = max(kick * before_ff for kick in kicks)
    return max(0.0, charge / target_mv - own_ff)


def size(kit, name, polarity, capacitance_ff, length):
    """A device with drain, source and body tied, long enough for the capacitance at the kit's least width."""
    per_area = kit.device(polarity).inversion_cap_ff_um2
    width = max(kit.min_width, math.ceil(capacitance_ff / (per_area * length) / kit.grid - 1e-9) * kit.grid)
    width = round(width, 6)
    check_bins(kit, name, width, length)
    return {"model": kit.device(polarity).name, "w": width, "l": length, "units": 1, "series": 1,
            "area_um2": round(width * length, 2), "capacitance_ff": round(per_area * width * length, 1)}


def inversion(table, vgs, length, temp):
    """Inversion coefficient of a MOS capacitor with a gate voltage across it, from the tables."""
    density = table.density_at_vgs(vgs, nearest(table, length), 0.0)
    return inversion_coefficient(table, density, nearest(table, length), temp)


def check_inversion(coefficient, net, corner, vgs, least=STRONG_INVERSION):
    if not coefficient >= least:
        raise IllrailError(f"the capacitor on {net} sits at an inversion coefficient of {coefficient:.2f} at {corner} "
                           f"({vgs:.3f} V across it), below {least:g}, so it is near depletion and needs the kit's "
                           f"MIM capacitor")


def net_capacitance_ff(kit, design):
    """Each bias net's whole capacitance in a design file: its gates inside rrgm and its decoupling capacitor."""
    cells, rows = design["rrgm"]["devices"], design["rrgm"]["instances"]
    found = {}
    for net in NETS:
        own = gate_capacitance_ff(kit, gate_area(design["rrin"], cells, rows, net))
        found[net] = own + float(cells.get(f"decap_{net}", {}).get("capacitance_ff", 0.0))
    return found


def read_kicks(folder, corners):
    """The four kick figures of the recovery post at each corner, from <folder>/<corner>/post.log."""
    found = {}
    for corner in corners:
        path = Path(folder) / corner / "post.log"
        if not path.exists():
            raise IllrailError(f"no recovery post log at {path}")
        values = {}
        for line in path.read_text().splitlines():
            words = line.split(" = ")
            if len(words) == 2 and words[0].startswith("kick_") and words[0].endswith("_mv"):
                try:
                    values[words[0][5:-3]] = float(words[1])
                except ValueError:
                    raise IllrailError(f"{path}: cannot read '{line}'") from None
        missing = [net for net in NETS if net not in values]
        if missing:
            raise IllrailError(f"{path} has no kick figure for {', '.join(missing)}")
        found[corner] = {net: values[net] for net in NETS}
    return found


def record_text(run, capacitance, kicks):
    lines = ["# Bias-net kicks of rrcomp's recovery bench, read by 'illrail size' to size the decoupling capacitors.",
             "# Generated by 'python3 -m illrail.decaps' from the post logs of the run named below. Each kick is the",
             "# greatest excursion of the net over the three levels and steps (recovery.kick_*_mv), and",
             "# net_capacitance_ff is the tool's estimate of each net's whole capacitance in the design that was run",
             "# (its gates at two thirds of the inversion capacitance, and its decoupling capacitor).",
             f"run = {json.dumps(run)}", "", "[net_capacitance_ff]"]
    lines += [f"{net} = {capacitance[net]:.1f}" for net in NETS]
    for corner, entry in kicks.items():
        lines += ["", f"[kick_mv.{corner}]"] + [f"{net} = {entry[net]:.2f}" for net in NETS]
    return "\n".join(lines) + "\n"


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m illrail.decaps",
                                  description="Write the kick record from the recovery runs of a design.")
    top.add_argument("folder", help="the recovery runs, one folder per corner (signoff's spec/recovery)")
    top.add_argument("--run", required=True, help="the command and date of the run, written into the record")
    top.add_argument("--kit", default="sky130")
    top.add_argument("--design", default="designs/sky130/rrcomp.json")
    top.add_argument("--output", default="designs/sky130/kicks.toml")
    args = top.parse_args(argv)
    try:
        kit = kits.get(args.kit)
        corners = [corner.name for corner in kits.corners(kit)]
        design = json.loads(Path(args.design).read_text())
        text = record_text(args.run, net_capacitance_ff(kit, design), read_kicks(args.folder, corners))
    except (IllrailError, OSError, ValueError, KeyError) as error:
        print(f"decaps: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"decaps: wrote {args.output}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
