# Refinement of rrgm against simulation

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from illrail import benches, devices, ngspice, sizing, trims as trimming, views
from illrail import kit as kits
from illrail.errors import IllrailError

WIDTH_FACTORS = (0.5, 0.7, 1.0, 1.4, 2.0)
FINE_STEPS = (0.84, 0.92, 1.0, 1.09, 1.19)
CURRENT_TOLERANCE = 0.002
CURRENT_ROUNDS = 4
ROOM_GAIN_V = 0.002

# name: (inp, inn) in V, vd of 400 mV at both ends of the input range, the middle and both opposite-rail states
STATES = {
    "middle": (1.65, 1.65),
    "high_positive": (3.45, 3.05),
    "high_negative": (3.05, 3.45),
    "low_positive": (0.25, -0.15),
    "low_negative": (-0.15, 0.25),
    "rails_positive": (3.25, 0.05),
    "rails_negative": (0.05, 3.25),
}
MIRROR = {"mcn1": "nfet", "mcn2": "nfet", "msn1": "nfet", "msn2": "nfet"}

# MCN2 carries no current with inp at vdd and inn at vss, by design, so its margin means nothing there
IDLE = {("rails_positive", "mcn2")}
DEVICE_OF = {"MB1": "bias2_bottom", "MB4": "bias2_top"}


def with_widths(kit, design, factors):
    """A copy of a design with MB1 and MB4 scaled, for a trial run; the committed sizes come from 'illrail size'."""
    trial = json.loads(json.dumps(design))
    for name, factor in factors.items():
        cell = trial["rrgm"]["devices"][DEVICE_OF[name]]
        cell["w"] = devices.trimmed_width(kit, cell["w"], factor)
    return trial


def probe(name, kind):
    return f"@m.xdut.x{name}.msky130_fd_pr__{kind}_g5v0d10v5"


def states_deck(kit, corner, folder):
    lines = [f"* rrgm refinement states at {corner.name}", *kit.model_lines(corner),
             f".include {folder}/rrin.spice", f".include {folder}/rrgm.spice", f".option temp={corner.temp:g}",
             f"vsup vdd 0 {corner.vdd:g}", "vinp inp 0 1.65", "vinn inn 0 1.65", f"vout out 0 {corner.vdd / 2:g}",
             "xdut vdd 0 inp inn out biasn biasp rrgm", ".control", "set num_threads=1"]
    for state, (positive, negative) in STATES.items():
        lines += [f"alter vinp dc={positive}", f"alter vinn dc={negative}", "op"]
        if state == "middle":
            lines += [f"let value = abs(@m.xdut.xin.xmtp3.msky130_fd_pr__pfet_g5v0d10v5[id])", 'echo "unit = $&value"']
        for name, kind in MIRROR.items():
            for quantity in ("vds", "vdsat"):
                lines += [f"let value = {probe(name, kind)}[{quantity}]", f'echo "{state}.{name}.{quantity} = $&value"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def gm_deck(kit, corner, folder, root):
    title, body = (Path(root) / "benches" / "gm.sp").read_text().split("\n", 1)
    return "\n".join([title, *kit.model_lines(corner), f".include {folder}/rrin.spice", f".include {folder}/rrgm.spice",
                      f".option temp={corner.temp:g}", body.replace(".param vdd=3.3", f".param vdd={corner.vdd:g}")])


def room(values):
    """The least margin of Vds over Vdsat of the conducting mirror sources and cascodes over the states, in V."""
    return min(abs(values[f"{state}.{name}.vds"]) - abs(values[f"{state}.{name}.vdsat"])
               for state in STATES for name in MIRROR if (state, name) not in IDLE)


def evaluate(kit, design, corners, folder, root, jobs, gm=False):
    """Per corner: the least mirror room, the unit current in the p tail MTP3 and, when asked, the gm variation."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in views.netlist(kit, design, "a refinement trial").items():
        (folder / name).write_text(text)
    names = ["unit"] + [f"{state}.{name}.{quantity}" for state in STATES for name in MIRROR for quantity in ("vds", "vdsat")]

    def one(corner):
        run = ngspice.run(states_deck(kit, corner, folder), folder / corner.name, "states")
        values = benches.read_values((run / "states.log").read_text(), names)
        entry = {"room_v": room(values), "unit_ua": values["unit"] * 1e6}
        if gm:
            run = ngspice.run(gm_deck(kit, corner, folder, root), folder / corner.name, "gm")
            entry["gm_var_pct"] = benches.variation_pct(*benches.read_curve(run / "gm.txt"))
        return corner.name, entry

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, corners))


def best_widths(results, gain=ROOM_GAIN_V):
    """The MB1 and MB4 factors whose least room over all corners is greatest.

    results maps (MB1 factor, MB4 factor) to the least room in V; the untrimmed pair is kept unless another
    gains more than the given room, so that a trim stays out where the simulation cannot tell it apart."""
    if (1.0, 1.0) not in results:
        raise IllrailError("the untrimmed widths are missing from the refinement trials")
    best = max(sorted(results), key=lambda pair: results[pair])
    if results[best] - results[(1.0, 1.0)] <= gain:
        return (1.0, 1.0)
    return best


def fine_pairs(centre, steps=FINE_STEPS):
    """Pairs of factors around a centre, in steps between those of the coarse grid, inside the trim range."""
    low, high = trimming.RANGE
    values = lambda middle: sorted({round(min(high, max(low, middle * step)), 3) for step in steps})
    return [(bottom, top) for bottom in values(centre[0]) for top in values(centre[1])]


def unit_trim(factor, simulated, target):
    """The next unit-current factor, from the simulated unit current against the target."""
    if not simulated > 0 or not target > 0:
        raise IllrailError(f"the simulated unit current is {simulated:g} uA against a target of {target:g} uA")
    return round(factor * target / simulated, 4)


def refine(kit, root, targets, ratio, table_folder, folder, jobs=2):
    """Trim the unit current, then MB1 and MB4, and return the trimmed design with the figures before and after."""
    root = Path(root)
    corners = kits.corners(kit, root)
    nominal = next(corner for corner in corners if corner.name == "tt")
    trims = trimming.neutral()
    design = sizing.size(kit, root, targets, ratio, table_folder, trims, characterise=False)
    before = evaluate(kit, design, corners, Path(folder) / "before", root, jobs, gm=True)
    target = design["unit_current_ua"]

    # unit current: the reference resistor is trimmed until the simulated current at tt meets the target
    simulated = before[nominal.name]["unit_ua"]
    for round_number in range(CURRENT_ROUNDS):
        if abs(simulated / target - 1) <= CURRENT_TOLERANCE:
            break
        trims["unit_current"] = unit_trim(trims["unit_current"], simulated, target)
        design = sizing.size(kit, root, targets, ratio, table_folder, trims, characterise=False)
        simulated = evaluate(kit, design, [nominal], Path(folder) / f"current_{round_number}", root, jobs)[nominal.name]["unit_ua"]
        print(f"refine: unit current factor {trims['unit_current']:.4f} gives {simulated:.4f} uA at {nominal.name}")
    if abs(simulated / target - 1) > CURRENT_TOLERANCE:
        raise IllrailError(f"the unit current did not settle within {CURRENT_ROUNDS} rounds ({simulated:.4f} uA "
                           f"against {target:g} uA)")

    # MB1 and MB4: the pair that leaves the mirror the most room at every corner, on a coarse grid and then
    # on a fine one around its best pair
    trials = {}

    def measure(pairs):
        for bottom, top in pairs:
            if (bottom, top) in trials:
                continue
            trial = with_widths(kit, design, {"MB1": bottom, "MB4": top})
            found = evaluate(kit, trial, corners, Path(folder) / f"widths_{bottom:g}_{top:g}", root, jobs)
            trials[(bottom, top)] = min(entry["room_v"] for entry in found.values())
            print(f"refine: MB1 x {bottom:g}, MB4 x {top:g}: least room {trials[(bottom, top)] * 1e3:.1f} mV")

    measure([(bottom, top) for bottom in WIDTH_FACTORS for top in WIDTH_FACTORS])
    measure(fine_pairs(max(sorted(trials), key=lambda pair: trials[pair])))
    trims["MB1"], trims["MB4"] = best_widths(trials)
    for name in ("MB1", "MB4"):
        if trims[name] in trimming.RANGE:
            print(f"refine: note: the {name} trim of {trims[name]:g} lies at the end of the trim range")
    design = sizing.size(kit, root, targets, ratio, table_folder, trims, jobs=jobs)
    after = evaluate(kit, design, corners, Path(folder) / "after", root, jobs, gm=True)
    return design, trims, before, after
