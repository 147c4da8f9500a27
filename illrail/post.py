# Testbench post-processing for signoff

import argparse
import os
import sys
from pathlib import Path

from illrail import benches
from illrail import predict as predictor
from illrail.errors import IllrailError


def rrin(folder, corner, prediction_path):
    vcm, gm = benches.read_curve(Path(folder) / "rrin_gm.txt")
    prediction = predictor.load(prediction_path)
    if corner not in prediction["corners"]:
        raise IllrailError(f"{prediction_path} has no prediction at corner {corner}")
    entry = prediction["corners"][corner]
    predicted = {float(level): float(entry[f"{level:g}"]["gm_us"]) for level in prediction["vcm_v"]}
    return {"var_pct": benches.variation_pct(vcm, gm),
            "pred_err_pct": benches.prediction_error_pct(vcm, gm, predicted)}


BENCHES = {"rrin": rrin}


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m illrail.post", description="Figures of one testbench run.")
    top.add_argument("bench", choices=sorted(BENCHES))
    top.add_argument("--kit", default="sky130")
    top.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    top.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner (default: $SIGNOFF_CORNER)")
    args = top.parse_args(argv)
    try:
        if not args.folder or not args.corner:
            raise IllrailError("the run folder and the corner must be given (SIGNOFF_DIR and SIGNOFF_CORNER)")
        figures = BENCHES[args.bench](args.folder, args.corner, Path("designs") / args.kit / "prediction.json")
    except IllrailError as failure:
        print(f"post {args.bench}: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
