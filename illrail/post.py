# Testbench post-processing for signoff

import argparse
import json
import os
import sys
from pathlib import Path

from illrail import benches
from illrail import predict as predictor
from illrail.tables import Table
from illrail.errors import IllrailError


def predicted(prediction_path, cell, corner, quantity):
    """The tool's values of one quantity at the predicted common-mode levels."""
    prediction = predictor.load(prediction_path)
    if corner not in prediction[cell]["corners"]:
        raise IllrailError(f"{prediction_path} has no {cell} prediction at corner {corner}")
    entry = prediction[cell]["corners"][corner]
    return {float(level): float(entry[f"{level:g}"][quantity]) for level in prediction["vcm_v"]}


def rrin(folder, corner, prediction_path):
    vcm, gm = benches.read_curve(Path(folder) / "rrin_gm.txt")
    expected = predicted(prediction_path, "rrin", corner, "gm_us")
    return {"var_pct": benches.variation_pct(vcm, gm), "pred_err_pct": benches.prediction_error_pct(vcm, gm, expected)}


def gm(folder, corner, prediction_path):
    vcm, values = benches.read_curve(Path(folder) / "gm.txt")
    figures = {"var_pct": benches.variation_pct(vcm, values)}
    if prediction_path is not None:
        expected = predicted(prediction_path, "rrgm", corner, "gm_us")
        figures["pred_err_pct"] = benches.prediction_error_pct(vcm, values, expected)
    return figures


def slew(folder, corner, prediction_path):
    vcm, positive, negative = benches.read_curve(Path(folder) / "slew.txt", ("vcm_v", "slew_pos_ua", "slew_neg_ua"))
    figures = {"var_pct": benches.slew_variation_pct(vcm, positive, negative)}
    if prediction_path is not None:
        expected = predicted(prediction_path, "rrgm", corner, "slew_ua")
        figures["pred_err_pct"] = benches.slew_prediction_error_pct(vcm, positive, negative, expected)
    return figures


def reference(folder, corner, prediction_path):
    values = benches.read_point(Path(folder) / "reference.txt", ("i_ref_ua", "iq_ua", "r_ref_kohm"))
    prediction = predictor.load(prediction_path)
    if corner not in prediction["rrgm"]["corners"]:
        raise IllrailError(f"{prediction_path} has no rrgm prediction at corner {corner}")
    expected = float(prediction["rrgm"]["corners"][corner]["i_ref_ua"])
    return {"i_ref_pred_ua": expected, "i_ref_err_pct": benches.relative_error_pct(expected, values["i_ref_ua"])}


def psrr(folder, corner, prediction_path):
    frequency, per_vd, per_vdd = benches.read_curve(Path(folder) / "psrr.txt", ("frequency", "i_vd", "i_vdd"))
    return {name: benches.psrr_db(frequency, per_vd, per_vdd, at) for name, at in benches.PSRR_FREQUENCIES.items()}


def startup(folder, corner, prediction_path):
    nets = benches.STARTUP_BIAS_NETS
    columns = tuple(f"v_{net}" for net in nets)
    steady = benches.read_point(Path(folder) / "startup_dc.txt", ("v_ref", "ramp_s", *columns))
    time, v_ref, *waves = benches.read_curve(Path(folder) / "startup.txt", ("time", "v_ref", *columns))
    error_pct, settle = benches.startup_figures(time, v_ref, steady["v_ref"], steady["ramp_s"])
    figures = {"i_err_pct": error_pct}
    if settle is None:
        print(f"post startup: the reference is {error_pct:.1f}% away from its steady value at the end of the run",
              file=sys.stderr)
    else:
        figures["settle_us"] = settle * 1e6

    # judge the bias levels at the end of the run
    levels = dict(zip(nets, waves))
    targets = {net: steady[f"v_{net}"] for net in nets}
    found = benches.startup_bias_figures(time, levels, targets, steady["ramp_s"])
    worst, worst_pct = benches.greatest_bias_error(found)
    figures["bias_err_pct"] = worst_pct
    figures.update({f"{net}_err_pct": found[net][0] for net in nets})
    print(f"post startup: {worst} ends at {levels[worst][-1]:.4f} V against {targets[worst]:.4f} V at VDD, "
          f"{worst_pct:.2f}% away, the greatest of the four bias levels", file=sys.stderr)

    # time the settling of each bias net, left out where it ends outside its band
    settles = {net: found[net][1] for net in nets}
    for net, moment in settles.items():
        if moment is None:
            print(f"post startup: {net} is {found[net][0]:.1f}% away from its steady level at the end of the run",
                  file=sys.stderr)
        else:
            figures[f"{net}_settle_us"] = moment * 1e6
    if None not in settles.values():
        figures["bias_settle_us"] = max(settles.values()) * 1e6
    return figures


def decision(folder, corner, prediction_path):
    time, q, vd, vdd = benches.read_curve(Path(folder) / "decision.txt", ("time", "q", "vd", "vdd"))
    found = benches.reversals(time, q, vd, vdd)
    figures = {"correct": benches.decision_correct(found)}
    edges, peak = benches.false_edges(time, q, vd, vdd)
    figures["false_edges"] = float(edges)
    figures["hold_excursion_pct"] = 100.0 * peak
    for name, rising in (("delay_fall_ns", False), ("delay_rise_ns", True)):
        chosen = [entry for entry in found if entry["rising"] == rising]
        if not chosen:
            raise IllrailError(f"decision.txt holds no {'rising' if rising else 'falling'} reversal of vd")
        figures[name] = benches.slower(chosen) * 1e9
    return figures


RECOVERY_LEVELS = {"0p5": "vcm0p5", "1p65": "vcm1p65", "2p8": "vcm2p8"}
RECOVERY_NODES = ("fp1", "fp2", "md", "x", "fn1", "fn2", "bias1", "bias2", "biasn", "biasp")
BIAS_NETS = ("bias1", "bias2", "biasn", "biasp")


def corner_tables(tables_folder, corner):
    return Table.load(tables_folder, "n", corner), Table.load(tables_folder, "p", corner)


def design_file(path):
    # Read the file directly rather than through sizing.load, because these benches need only a few device
    # lengths, which channel_length checks one at a time, and run on partial design files in the tests.
    path = Path(path)
    if not path.exists():
        raise IllrailError(f"design file {path} not found; run 'illrail size' first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise IllrailError(f"design file {path} is garbled: {error}") from None


def recovery(folder, corner, prediction_path, tables_folder=Path("build/tables/sky130"),
             design_path=Path("designs/sky130/rrcomp.json")):
    names = ["time", "vd", "vdd"] + [f"q_{suffix}" for suffix in RECOVERY_LEVELS]
    names += [f"{node}_{suffix}" for suffix in RECOVERY_LEVELS for node in RECOVERY_NODES]
    data = dict(zip(names, benches.read_curve(Path(folder) / "recovery.txt", names)))
    tables = corner_tables(tables_folder, corner)
    design = design_file(design_path)

    # delays and cascode room at each common-mode level
    figures = {}
    delays = {}
    headrooms = []
    for suffix, level in RECOVERY_LEVELS.items():
        found = benches.reversals(data["time"], data[f"q_{suffix}"], data["vd"], data["vdd"])
        for entry in found:
            if not entry["correct"]:
                print(f"post recovery: at {level} the {'rising' if entry['rising'] else 'falling'} reversal at "
                      f"{entry['time'] * 1e6:.3f} us is not a clean decision ({entry['count']} crossings of VDD/2)",
                      file=sys.stderr)
        delays[level] = benches.slower(found)
        figures[f"delay_{level}_ns"] = delays[level] * 1e9
        headrooms.append(benches.cascode_headroom(data, suffix, tables, design))
    figures["spread_pct"] = benches.spread_pct(delays)
    figures["min_headroom_mv"] = min(headroom for headroom, _, _ in headrooms) * 1e3

    # read the cascode room in the settled clamped states
    settled = benches.settled_headroom(data, RECOVERY_LEVELS, tables, design)
    figures["settled_headroom_mv"] = settled["margin"] * 1e3
    print(f"post recovery: least settled headroom {settled['margin'] * 1e3:.1f} mV, {settled['device']} at "
          f"{RECOVERY_LEVELS[settled['suffix']]} at the end of the hold at vd {settled['vd'] * 1e3:+g} mV "
          f"({settled['time'] * 1e6:.3f} us)", file=sys.stderr)

    # compare the least cascode current with the floor current d
    least = benches.least_cascode_current(data, RECOVERY_LEVELS, tables, design)
    figures["cascode_min_na"] = least["current"] * 1e9
    where = f"{least['device']} at {RECOVERY_LEVELS[least['suffix']]} at {least['time'] * 1e6:.4f} us"
    if prediction_path is None:
        print(f"post recovery: least cascode current {least['current'] * 1e9:.2f} nA, {where}; the floor share is "
              f"left out, because d comes from the tool's sizing at the corner", file=sys.stderr)
    else:
        floor = benches.sized_floor(design, corner)
        figures["cascode_floor_share"] = least["current"] / floor
        print(f"post recovery: least cascode current {least['current'] * 1e9:.2f} nA, {where}, against "
              f"d = {floor * 1e9:.2f} nA", file=sys.stderr)

    # kicks on the bias nets at every step of vd
    found = benches.bias_kicks(data, RECOVERY_LEVELS, BIAS_NETS)
    for net in BIAS_NETS:
        for suffix in RECOVERY_LEVELS:
            steps = ", ".join(f"{entry['kick'] * 1e3:+.1f} mV {entry['after_s'] * 1e9:.0f} ns after "
                              f"{entry['before']:+g} to {entry['after']:+g} V"
                              for entry in found if entry["net"] == net and entry["suffix"] == suffix)
            print(f"post recovery: kick of {net} at Vcm {suffix.replace('p', '.')} V: {steps}", file=sys.stderr)
    worst = benches.greatest_kicks(found, BIAS_NETS)
    for net, entry in worst.items():
        figures[f"kick_{net}_mv"] = abs(entry["kick"]) * 1e3
    figures["kick_max_mv"] = abs(benches.greatest_kick(worst)["kick"]) * 1e3

    # the tool's estimate beside each delay, where the tool sized the corner
    if prediction_path is not None:
        estimates = design.get("rrcomp", {}).get("corners", {}).get(corner, {}).get("recovery_estimate")
        if estimates is None:
            raise IllrailError(f"the design file has no recovery estimate at {corner}; run 'illrail size'")
        for level, entry in estimates.items():
            figures[f"estimate_vcm{level.replace('.', 'p')}_ns"] = float(entry["total_ns"])
    return figures


TRIP_STATES = ("pos400", "pos40", "neg40", "neg400")


def trip(folder, corner, prediction_path, tables_folder=Path("build/tables/sky130"),
         design_path=Path("designs/sky130/rrcomp.json")):
    x, y, vdd = benches.read_curve(Path(folder) / "trip.txt", ("x", "y", "vdd"))
    states = {name: benches.read_point(Path(folder) / f"trip_{name}.txt", ("vd", "x", "y", "ps", "ns", "vdd", "biasn"))
              for name in TRIP_STATES}
    tables, design = corner_tables(tables_folder, corner), design_file(design_path)
    figures = {"trip_v": benches.trip_point(x, y, vdd)}
    figures.update(benches.inverter_margins(states, tables, design))
    figures["md7_margin_mv"] = benches.starve_margin(states, tables[0], design)
    figures["y_low_v"] = min(state["y"] for state in states.values() if state["vd"] > 0)
    figures["y_high_v"] = max(state["y"] for state in states.values() if state["vd"] < 0)
    figures["x_travel_mv"] = (states["pos40"]["x"] - states["neg40"]["x"]) * 1e3
    return figures


FULL_SWING_CASES = {"vcm0p03_fall": ("1", False), "vcm0p03_rise": ("2", True),
                    "vcm3p27_fall": ("3", False), "vcm3p27_rise": ("4", True)}


def fullswing(folder, corner, prediction_path):
    names = ["time", "vdd"] + [f"{signal}_{number}" for number, _ in FULL_SWING_CASES.values() for signal in ("q", "vd")]
    data = dict(zip(names, benches.read_curve(Path(folder) / "fullswing.txt", names)))

    # take the one reversal of each case
    decided = {}
    for case, (number, rising) in FULL_SWING_CASES.items():
        try:
            found = benches.reversals(data["time"], data[f"q_{number}"], data[f"vd_{number}"], data["vdd"])
        except IllrailError as error:
            raise IllrailError(f"case {case}: {error}") from None
        directions = ["rising" if entry["rising"] else "falling" for entry in found]
        if directions != ["rising" if rising else "falling"]:
            raise IllrailError(f"case {case}: vd_{number} must change sign once, {'rising' if rising else 'falling'}, "
                               f"but its reversals are {', '.join(directions)}")
        decided[case] = found[0]

    # name every case that is not a clean decision
    for case, entry in decided.items():
        if not entry["correct"]:
            settled = entry["settled_at"]
            state = ("has not reached the new level at the end of the run" if settled is None
                     else f"reaches the new level {(settled - entry['time']) * 1e9:.1f} ns after the reversal")
            count = f"{entry['count']} crossing{'' if entry['count'] == 1 else 's'} of VDD/2"
            print(f"post fullswing: case {case} is not a clean decision ({count}, q {state})", file=sys.stderr)

    figures = {"correct": benches.decision_correct(list(decided.values())),
               "delay_ns": benches.slower(list(decided.values())) * 1e9}
    figures.update({f"delay_{case}_ns": entry["delay"] * 1e9 for case, entry in decided.items()})
    return figures


def offset(folder, corner, prediction_path):
    vd, q, vdd = benches.read_curve(Path(folder) / "offset.txt", ("vd", "q", "vdd"))
    found, bracket = benches.offset_from_trials(vd, q, vdd)
    return {"vos_mv": found * 1e3, "vos_abs_mv": abs(found) * 1e3, "bracket_uv": bracket * 1e6}


BENCHES = {"rrin": rrin, "gm": gm, "slew": slew, "reference": reference, "psrr": psrr, "startup": startup,
           "decision": decision, "recovery": recovery, "trip": trip, "offset": offset, "fullswing": fullswing}
WITHOUT_PREDICTION = ("gm", "slew", "psrr", "startup", "decision", "recovery", "trip", "fullswing", "offset")
WITH_TABLES = ("recovery", "trip")


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m illrail.post", description="Figures of one testbench run.")
    top.add_argument("bench", choices=sorted(BENCHES))
    top.add_argument("--kit", default="sky130")
    top.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    top.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner (default: $SIGNOFF_CORNER)")
    top.add_argument("--without-prediction", action="store_true",
                     help="print only the figures that need no prediction, for corners that the tool does not size at")
    top.add_argument("--tables", help="device table folder for recovery and trip (default: build/tables/KIT)")
    args = top.parse_args(argv)
    try:
        if not args.folder or not args.corner:
            raise IllrailError("the run folder and the corner must be given (SIGNOFF_DIR and SIGNOFF_CORNER)")
        if args.without_prediction and args.bench not in WITHOUT_PREDICTION:
            raise IllrailError(f"bench {args.bench} has no figures without the prediction")
        prediction = None if args.without_prediction else Path("designs") / args.kit / "prediction.json"
        extra = {}
        if args.bench in WITH_TABLES:
            extra = {"tables_folder": Path(args.tables or Path("build") / "tables" / args.kit),
                     "design_path": Path("designs") / args.kit / "rrcomp.json"}
        figures = BENCHES[args.bench](args.folder, args.corner, prediction, **extra)
    except IllrailError as failure:
        print(f"post {args.bench}: {failure}", file=sys.stderr)
        return 1
    benches.print_figures(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
