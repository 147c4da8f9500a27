# Testbench post-processing for signoff

import argparse
import os
import sys
from pathlib import Path

from illrail import benches
from illrail import predict as predictor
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
    steady = benches.read_point(Path(folder) / "startup_dc.txt", ("v_ref", "ramp_s"))
    time, v_ref = benches.read_curve(Path(folder) / "startup.txt", ("time", "v_ref"))
    error_pct, settle = benches.startup_figures(time, v_ref, steady["v_ref"], steady["ramp_s"])
    figures = {"i_err_pct": error_pct}
    if settle is None:
        print(f"post startup: the reference is {error_pct:.1f}% away from its steady value at the end of the run",
              file=sys.stderr)
    else:
        figures["settle_us"] = settle * 1e6
    return figures


BENCHES = {"rrin": rrin, "gm": gm, "slew": slew, "reference": reference, "psrr": psrr, "startup": startup}


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m illrail.post", description="Figures of one testbench run.")
    top.add_argument("bench", choices=sorted(BENCHES))
    top.add_argument("--kit", default="sky130")
    top.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    top.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner (default: $SIGNOFF_CORNER)")
    top.add_argument("--without-prediction", action="store_true",
                     help="print only the figures that need no prediction, for corners that the tool does not size at")
    args = top.parse_args(argv)
    try:
        if not args.folder or not args.corner:
            raise IllrailError("the run folder and the corner must be given (SIGNOFF_DIR and SIGNOFF_CORNER)")
        if args.without_prediction and args.bench not in ("gm", "slew", "psrr", "startup"):
            raise IllrailError(f"bench {args.bench} has no figures without the prediction")
        prediction = None if args.without_prediction else Path("designs") / args.kit / "prediction.json"
        figures = BENCHES[args.bench](args.folder, args.corner, prediction)
    except IllrailError as failure:
        print(f"post {args.bench}: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
