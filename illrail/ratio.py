# Measured mobility ratio

import json
from pathlib import Path

import numpy as np

from illrail import kit as kits
from illrail import tables
from illrail.errors import IllrailError

RATIO_LENGTH = 10.0
BAND = (4.0, 8.0)
METHOD = ("square-law slope: least-squares line through sqrt(ID) against |VGS| in saturation, "
          "uCox = 2 slope^2 / (W/L)")


def fit_band(table, length):
    """Gate voltages on the strong-inversion side where gm/ID lies inside the band."""
    ratios = table.gm_id(length)
    peak = int(np.argmax(ratios))
    inside = (ratios >= BAND[0]) & (ratios <= BAND[1]) & (np.arange(len(ratios)) > peak)
    points = np.nonzero(inside)[0]
    if len(points) < 5:
        raise IllrailError(f"{table.device} at {table.corner}: only {len(points)} points with gm/ID "
                           f"between {BAND[0]:g} and {BAND[1]:g} S/A")
    if np.any(np.diff(points) != 1):
        raise IllrailError(f"{table.device} at {table.corner}: the fit band is not one stretch of the sweep")
    return points


def mobility(table, length=RATIO_LENGTH):
    """uCox in A/V^2 and the fit range, from the square-law slope in strong inversion."""
    points = fit_band(table, length)
    gate = table.vgs[points]
    root = np.sqrt(table.curve("id", length)[points])
    slope = np.polyfit(gate, root, 1)[0]
    if slope <= 0:
        raise IllrailError(f"{table.device} at {table.corner}: sqrt(ID) does not rise in the fit band")
    return 2 * slope**2 / (table.width / length), (float(gate[0]), float(gate[-1]))


def square_law(table, length):
    """uCox in A/V^2 and threshold in V of the square-law line through sqrt(ID) at one length."""
    points = fit_band(table, length)
    gate = table.vgs[points]
    slope, intercept = np.polyfit(gate, np.sqrt(table.curve("id", length)[points]), 1)
    if slope <= 0:
        raise IllrailError(f"{table.device} at {table.corner}: sqrt(ID) does not rise in the fit band")
    return 2 * slope**2 / (table.width / length), float(-intercept / slope)


def measure(kit, root=".", table_folder=None):
    found = tables.load_all(kit, root, table_folder)
    result = {"kit": kit.name, "method": METHOD,
              "conditions": {"length_um": RATIO_LENGTH, "width_um": kit.table_width, "vds_v": kit.table_vds,
                             "vsb_v": 0.0, "fit_band_gm_id": list(BAND)},
              "corners": {}}
    for corner in kits.corners(kit, root):
        entry = {}
        for polarity in ("n", "p"):
            value, span = mobility(found[(polarity, corner.name)])
            entry[f"ucox_{polarity}_ua_v2"] = round(value * 1e6, 3)
            entry[f"fit_vgs_{polarity}_v"] = [round(span[0], 3), round(span[1], 3)]
        entry["ratio_p_to_n"] = round(entry["ucox_p_ua_v2"] / entry["ucox_n_ua_v2"], 4)
        result["corners"][corner.name] = entry
    return result


def load(path):
    path = Path(path)
    if not path.exists():
        raise IllrailError(f"ratio file {path} not found; run 'illrail ratio' first")
    try:
        data = json.loads(path.read_text())
        corners = data["corners"]
        for name, entry in corners.items():
            value = float(entry["ratio_p_to_n"])
            if not value > 0:
                raise ValueError(f"ratio at {name} is {value}")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise IllrailError(f"ratio file {path} is garbled: {error}") from None
    return data
