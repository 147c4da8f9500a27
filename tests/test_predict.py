# Predicted transconductance

import numpy as np
import pytest

from illrail import kit as kits
from illrail import predict, rrin, sizing, tables
from illrail.errors import IllrailError

from test_sizing import measured_ratio

KIT = kits.get("sky130")


def hand_calculation(table, device, current, vcm, polarity, vdd=3.3):
    """gm of one device at I/2: VGS at no body bias, then two steps of body bias, each read between two curves."""
    density = (current / 2) / (device["w"] / device["l"])
    index = [table.lengths.index(device["l"])][0]

    def read(quantity, bias):
        low = max(b for b in table.body_biases if b <= bias)
        high = min(b for b in table.body_biases if b >= bias)
        values = []
        for level in (low, high):
            j = table.body_biases.index(level)
            curve = table.data["id"][index, j] / (table.width / device["l"])
            rising = np.arange(len(curve))[np.argmax(curve > 1e-10):]
            x = np.log(curve[rising])
            y = table.vgs[rising] if quantity == "vgs" else (table.data["gm"][index, j] / table.data["id"][index, j])[rising]
            values.append(np.interp(np.log(density), x, y))
        share = 0 if high == low else (bias - low) / (high - low)
        return values[0] + share * (values[1] - values[0])

    bias = 0.0
    for _ in range(2):
        vgs = read("vgs", bias)
        bias = vcm - vgs if polarity == "n" else vdd - (vcm + vgs)
    return read("gm_id", bias) * current / 2 * 1e6


def test_gm_at_mid_supply_against_hand_calculation(project):
    print("predicted Gm at Vcm 1.65 V against gm(n) + gm(p) worked out step by step")
    design = sizing.size(KIT, project, ratio_path=measured_ratio(project))
    found = tables.load_all(KIT, project)
    gm, n_side, p_side = rrin.gm(design, found, "tt", 1.65, 3.3)
    current = design["unit_current_ua"] * 1e-6
    devices = design["rrin"]["devices"]
    expected = (hand_calculation(found[("n", "tt")], devices["input_n"], current, 1.65, "n")
                + hand_calculation(found[("p", "tt")], devices["input_p"], current, 1.65, "p"))
    print(f"predicted {gm:.3f} uS, hand calculation {expected:.3f} uS")
    assert n_side["active"] and p_side["active"]
    assert gm == pytest.approx(expected, rel=0.02)
    assert 6 < gm < 12


def test_one_polarity_near_each_rail(project):
    print("only the p pairs near vss and only the n pairs near vdd")
    design = sizing.size(KIT, project, ratio_path=measured_ratio(project))
    found = tables.load_all(KIT, project)
    _, n_low, p_low = rrin.gm(design, found, "tt", 0.5, 3.3)
    _, n_high, p_high = rrin.gm(design, found, "tt", 2.8, 3.3)
    assert (n_low["active"], p_low["active"]) == (False, True)
    assert (n_high["active"], p_high["active"]) == (True, False)


@pytest.mark.parametrize("values", [[8.0, 10.0, 9.0], [10.0, 8.0, 9.0], [9.0, 8.0, 10.0]])
def test_variation_in_every_order(values):
    print(f"variation of {values}")
    assert predict.variation(values) == pytest.approx(100 * 2 / 18)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_corner_in_both_orders(order):
    print(f"worst predicted variation over corners listed as {order}")
    values = {"tt": {"var_pct": 3.0}, "ss_cold": {"var_pct": 5.5}}
    assert predict.worst({name: values[name] for name in order}) == (5.5, "ss_cold")


def test_garbled_prediction_fails(tmp_path):
    print("loading a prediction without its values")
    path = tmp_path / "prediction.json"
    path.write_text('{"vcm_v": [0.5], "corners": {"tt": {}}}')
    with pytest.raises(IllrailError, match="garbled"):
        predict.load(path)
