# Refinement trims

import json
import re

import pytest

from illrail import cli, devices, refine, sizing, trims
from illrail import kit as kits
from illrail.errors import IllrailError

from conftest import make_project
from test_sizing import measured_ratio

KIT = kits.get("sky130")


@pytest.fixture(scope="module")
def trimmed(tmp_path_factory):
    """One project sized without trims and once with each kind of trim."""
    project = make_project(tmp_path_factory.mktemp("trimmed"))
    ratio = measured_ratio(project)
    plain = sizing.size(KIT, project, ratio_path=ratio)
    current = sizing.size(KIT, project, ratio_path=ratio, trims={"unit_current": 1.1, "MB1": 1.0, "MB4": 1.0})
    widths = sizing.size(KIT, project, ratio_path=ratio, trims={"unit_current": 1.0, "MB1": 2.0, "MB4": 0.5})
    return project, plain, current, widths


def test_neutral_trims_are_recorded(trimmed):
    print("a design sized without trims records factors of one")
    assert trimmed[1]["trims"] == {"unit_current": 1.0, "MB1": 1.0, "MB4": 1.0}


def test_width_trims_scale_mb1_and_mb4_only(trimmed):
    print("MB1 twice as wide and MB4 half as wide, every other device unchanged")
    _, plain, _, widths = trimmed
    before, after = plain["rrgm"]["devices"], widths["rrgm"]["devices"]
    assert after["bias2_bottom"]["w"] == pytest.approx(devices.snap(before["bias2_bottom"]["w"] * 2, KIT.grid))
    assert after["bias2_top"]["w"] == pytest.approx(max(KIT.min_width, devices.snap(before["bias2_top"]["w"] / 2, KIT.grid)))
    for name in before:
        if name not in ("bias2_bottom", "bias2_top", "decap_bias2"):
            assert after[name] == before[name], name

    # the capacitor on Bias2 gives back the gate area that MB4 loses
    change = 2 / 3 * KIT.device("n").inversion_cap_ff_um2 * (after["bias2_top"]["w"] - before["bias2_top"]["w"]) * before["bias2_top"]["l"]
    grown = after["decap_bias2"]["capacitance_ff"] - before["decap_bias2"]["capacitance_ff"]
    print(f"MB4 changes Bias2's own capacitance by {change:.1f} fF and its capacitor by {grown:+.1f} fF")
    assert grown == pytest.approx(-change, abs=0.5)
    assert widths["rrgm"]["resistor"] == plain["rrgm"]["resistor"]
    assert widths["rrin"] == plain["rrin"]


def test_trimmed_bias2_room_is_kept_or_named(trimmed):
    print("after trims, Bias2 keeps the set room from its window by the tables, or a warning names the corner")
    for design in trimmed[1:]:
        cell = design["rrgm"]
        for corner, entry in cell["corners"].items():
            room = min(entry["bias2_upper_v"] - entry["bias2_v"], entry["bias2_v"] - entry["bias2_lower_v"])
            named = any(corner in warning and "Bias2" in warning for warning in cell["warnings"])
            assert room >= 0.03 - 1e-3 or named, (corner, room, cell["warnings"])


def test_current_trim_moves_the_resistor_the_right_way(trimmed):
    print("a unit current 10% higher needs a resistor about 10% smaller, and leaves the devices alone")
    _, plain, current, _ = trimmed
    ratio = current["rrgm"]["resistor"]["r_kohm"] / plain["rrgm"]["resistor"]["r_kohm"]
    assert 0.85 < ratio < 0.95
    assert current["rrgm"]["corners"]["tt"]["i_ref_ua"] > plain["rrgm"]["corners"]["tt"]["i_ref_ua"] * 1.05
    assert current["rrgm"]["devices"]["reference_n"] == plain["rrgm"]["devices"]["reference_n"]
    assert current["rrin"] == plain["rrin"]


@pytest.mark.parametrize("entry, message", [
    ({"unit_current": "1.0", "MB1": 1.0, "MB4": 1.0}, "not a number"),
    ({"unit_current": 1.0, "MB1": 1.0}, "must name exactly"),
    ({"unit_current": 1.0, "MB1": 1.0, "MB4": 1.0, "MB3": 1.0}, "must name exactly"),
    ({"unit_current": 1.0, "MB1": 2.01, "MB4": 1.0}, "outside 0.5 to 2"),
    ({"unit_current": 0.49, "MB1": 1.0, "MB4": 1.0}, "outside 0.5 to 2"),
    ({"unit_current": float("nan"), "MB1": 1.0, "MB4": 1.0}, "not a number"),
    ({"unit_current": True, "MB1": 1.0, "MB4": 1.0}, "not a number"),
    ([1.0, 1.0, 1.0], "must name exactly"),
])
def test_garbled_trims_fail(tmp_path, entry, message):
    print(f"trims entry {entry!r} must be refused")
    with pytest.raises(IllrailError, match=message):
        trims.check(entry, "test")
    path = tmp_path / "rrcomp.json"
    path.write_text(json.dumps({"trims": entry}))
    with pytest.raises(IllrailError, match=message):
        trims.stored(path)


def test_trims_at_both_ends_of_the_range_pass():
    print("factors of exactly 0.5 and 2 are inside the range")
    assert trims.check({"unit_current": 0.5, "MB1": 2, "MB4": 1.0}, "test")["MB1"] == 2.0


def test_stored_trims_missing_and_garbled(tmp_path):
    print("no design file yet, a design file without trims, and one that is not JSON")
    assert trims.stored(tmp_path / "none.json") == trims.neutral()
    path = tmp_path / "rrcomp.json"
    path.write_text(json.dumps({"kit": "sky130"}))
    with pytest.raises(IllrailError, match="no trims entry"):
        trims.stored(path)
    path.write_text("{ not json")
    with pytest.raises(IllrailError, match="garbled"):
        trims.stored(path)


def test_size_refuses_a_garbled_trims_entry(tmp_path, capsys):
    print("'illrail size' with a design file whose trims are garbled fails and writes nothing")
    project = make_project(tmp_path)
    ratio = measured_ratio(project)
    design = project / "designs" / "sky130" / "rrcomp.json"
    design.write_text(json.dumps({"trims": {"unit_current": "x", "MB1": 1.0, "MB4": 1.0}}))
    output = project / "out.json"
    code = cli.main(["size", "--kit", "sky130", "--root", str(project), "--ratio", str(ratio), "--output", str(output)])
    assert code == 1
    assert "trim unit_current" in capsys.readouterr().err
    assert not output.exists()


def test_design_file_with_garbled_trims_fails_to_load(tmp_path, trimmed):
    print("a design file whose trims were edited into a string is refused by every later step")
    design = dict(trimmed[1], trims={"unit_current": 1.0, "MB1": "wide", "MB4": 1.0})
    path = tmp_path / "rrcomp.json"
    path.write_text(json.dumps(design))
    with pytest.raises(IllrailError, match="trim MB1"):
        sizing.load(path)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_best_widths_in_both_orders(order):
    print(f"the pair with the most room wins, trials listed {order}")
    results = {(1.0, 1.0): 0.031, (2.0, 0.5): 0.040, (0.5, 2.0): -0.004, (1.4, 0.7): 0.033}
    keys = sorted(results, reverse=order == "descending")
    assert refine.best_widths({key: results[key] for key in keys}) == (2.0, 0.5)


@pytest.mark.parametrize("gain, trimmed_pair", [(0.0021, (1.4, 1.0)), (0.0019, (1.0, 1.0))])
def test_best_widths_keeps_the_neutral_pair_unless_it_gains(gain, trimmed_pair):
    print(f"a gain of {gain * 1e3:.1f} mV over the untrimmed room against the 2 mV needed")
    results = {(1.0, 1.0): 0.030, (1.4, 1.0): 0.030 + gain, (0.7, 1.0): 0.010}
    assert refine.best_widths(results) == trimmed_pair


def test_best_widths_needs_the_untrimmed_trial():
    print("trials without the untrimmed pair are refused")
    with pytest.raises(IllrailError, match="untrimmed"):
        refine.best_widths({(2.0, 0.5): 0.04})


@pytest.mark.parametrize("simulated, higher", [(0.49, True), (0.51, False)])
def test_unit_trim_sense(simulated, higher):
    print(f"a simulated unit current of {simulated} uA against 0.5 uA moves the factor {'up' if higher else 'down'}")
    factor = refine.unit_trim(1.0, simulated, 0.5)
    assert (factor > 1.0) == higher
    assert factor == pytest.approx(0.5 / simulated, abs=1e-4)
    with pytest.raises(IllrailError, match="simulated unit current"):
        refine.unit_trim(1.0, 0.0, 0.5)


def test_room_takes_the_least_margin():
    print("the least Vds over Vdsat of the mirror devices over every state, by magnitude")
    values = {}
    for state in refine.STATES:
        for name in refine.MIRROR:
            values[f"{state}.{name}.vds"] = 0.5
            values[f"{state}.{name}.vdsat"] = 0.1
    values["low_positive.msn2.vds"] = 0.13
    assert refine.room(values) == pytest.approx(0.03)
    values["rails_negative.msn2.vds"] = 0.11
    assert refine.room(values) == pytest.approx(0.01)
    values["rails_positive.mcn2.vds"] = 0.0
    assert refine.room(values) == pytest.approx(0.01)


def test_fine_pairs_stay_inside_the_range():
    print("the fine grid around (1.4, 0.7) and around (2, 0.5), clipped to 0.5 to 2")
    pairs = refine.fine_pairs((1.4, 0.7))
    assert len(pairs) == 25 and (1.4, 0.7) in pairs and (1.666, 0.833) in pairs
    edge = refine.fine_pairs((2.0, 0.5))
    assert all(0.5 <= bottom <= 2.0 and 0.5 <= top <= 2.0 for bottom, top in edge)
    assert (2.0, 0.5) in edge and len(edge) == 9


def test_trims_that_crowd_bias2_are_named(tmp_path):
    print("a set room of 150 mV, met untrimmed at tt, and MB1 and MB4 both doubled, which lowers Bias2 into it")
    project = make_project(tmp_path)
    ratio = measured_ratio(project)
    targets = project / "designs" / "sky130" / "rrcomp.targets.toml"
    text, count = re.subn(r"(?m)^bias2_room_v = .*$", "bias2_room_v = 0.15", targets.read_text())
    assert count == 1
    targets.write_text(text)
    plain = sizing.size(KIT, project, ratio_path=ratio)
    assert not any("Bias2" in warning for warning in plain["rrgm"]["warnings"])
    crowded = sizing.size(KIT, project, ratio_path=ratio, trims={"unit_current": 1.0, "MB1": 2.0, "MB4": 2.0})
    assert any("keeps only" in warning and "tt" in warning for warning in crowded["rrgm"]["warnings"])
