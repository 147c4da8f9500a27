# Transconductor sizing and prediction

import json
import math
import re

import pytest

from illrail import kit as kits
from illrail import devices, post, predict, ratio, resistors, rrgm, sizing, tables
from illrail.errors import IllrailError

from conftest import ROOT, make_project, run_bench
from test_sizing import measured_ratio

KIT = kits.get("sky130")


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """One sized project for the tests that only read it, because a sizing takes several seconds."""
    project = make_project(tmp_path_factory.mktemp("sized"))
    return project, sizing.size(KIT, project, ratio_path=measured_ratio(project))


@pytest.fixture
def design(sized):
    return sized[1]


@pytest.fixture
def sized_project(sized):
    return sized[0]


def test_window_hand_calculation(sized_project, design):
    project = sized_project
    print("Bias2 window at tt: table lookups worked out state by state at the floor that the sizing found")
    table = tables.load_all(KIT, project)[("n", "tt")]
    cell = design["rrgm"]
    mirror, cascode = cell["devices"]["mirror"], cell["devices"]["cascode_n"]
    unit = design["unit_current_ua"] * 1e-6
    floor = cell["corners"]["tt"]["floor_ua"] * 1e-6
    most = 4 * unit + floor

    def lookup(quantity, current, device, bias=0.0):
        return table.at_current(quantity, current, device["w"], device["l"], bias)

    # upper bound: MCN1 at the edge of saturation with the whole mirror at d
    md = lookup("vgs", floor, mirror)
    fn = md - lookup("vdsat", floor, cascode, 0.5)
    fn = md - lookup("vdsat", floor, cascode, fn)
    upper = fn + lookup("vgs", floor, cascode, fn)

    # lower bound: MSN2 at the edge of saturation with the output side at 4I + d
    fn = lookup("vdsat", most, mirror)
    lower = fn + lookup("vgs", most, cascode, fn)

    found_lower, found_upper = rrgm.window(table, mirror, cascode, unit, floor)
    print(f"written out {lower:.3f} to {upper:.3f} V, solver {found_lower:.3f} to {found_upper:.3f} V")
    assert found_lower == pytest.approx(lower, abs=2e-3)
    assert found_upper == pytest.approx(upper, abs=2e-3)
    assert cell["corners"]["tt"]["bias2_lower_v"] == pytest.approx(lower, abs=2e-3)
    assert cell["corners"]["tt"]["bias2_upper_v"] == pytest.approx(upper, abs=2e-3)

    # inequalities (1) and (2) with the square-law fits written out
    mobility_s, threshold_s = ratio.square_law(table, mirror["l"])
    mobility_c, threshold_c = ratio.square_law(table, cascode["l"])
    upper_law = threshold_s + math.sqrt(2 * floor / (mobility_s * mirror["w"] / mirror["l"])) + threshold_c
    lower_law = (threshold_c + math.sqrt(2 * most / (mobility_c * cascode["w"] / cascode["l"]))
                 + math.sqrt(2 * most / (mobility_s * mirror["w"] / mirror["l"])))
    law = rrgm.square_law_window((mobility_s, threshold_s), (mobility_c, threshold_c), mirror, cascode, unit, floor)
    print(f"square law {lower_law:.3f} to {upper_law:.3f} V")
    assert law == pytest.approx((lower_law, upper_law), abs=1e-9)

    # both methods put the lower bound, where every device is in strong inversion, within 50 mV
    assert abs(lower_law - lower) < 0.05


def test_width_correction_hand_calculation(sized_project):
    project = sized_project
    print("width correction: 1 at the table width, and the width sweep's ratio read from its array elsewhere")
    table = tables.load_all(KIT, project)[("p", "tt")]
    assert table.width_factor(4.0, 20.0, 1.3) == pytest.approx(1.0)
    column = table.width_lengths.index(20.0)
    point = int(round(1.3 / 0.01))
    written_out = (table.width_id[table.widths.index(1.0), column, point] / 1.0) / (
        table.width_id[table.widths.index(4.0), column, point] / 4.0)
    print(f"p device, W 1 um against 4 um at Vsg 1.3 V: {written_out:.3f}")
    assert table.width_factor(1.0, 20.0, 1.3) == pytest.approx(written_out, rel=1e-6)
    assert written_out > 1.2, "the narrow p device carries more per square than the table width"

    # a current lookup at the table width equals the plain density lookup
    assert table.at_current("vgs", 0.5e-6, 4.0, 20.0) == pytest.approx(table.at_density("vgs", 0.5e-6 / 0.2, 20.0))
    narrow = table.at_current("vgs", 0.1e-6, 1.0, 20.0)
    wide = table.at_density("vgs", 0.1e-6 / 0.05, 20.0)
    print(f"Vsg at 0.1 uA for W 1 um L 20 um: {narrow:.3f} V, {wide:.3f} V without the correction")
    assert narrow < wide


def test_bias2_inside_its_window(design):
    print("Bias2 inside its window at tt with the room that the sizing asks for, and Bias1 inside its own")
    entry = design["rrgm"]["corners"]["tt"]
    room = min(entry["bias2_upper_v"] - entry["bias2_v"], entry["bias2_v"] - entry["bias2_lower_v"])
    assert room >= 0.03 - 1e-3
    assert entry["bias1_lower_v"] < entry["bias1_v"] < entry["bias1_upper_v"]


def test_closed_window_fails(project):
    print("a mirror at gm/ID 3 with d of I/20 leaves no Bias2 window at tt, and the sizing must say so")
    path = project / "designs" / "sky130" / "rrcomp.targets.toml"
    text = path.read_text()
    text = re.sub(r"mirror_gm_id = [0-9.]+", "mirror_gm_id = 3.0", text)
    text = re.sub(r"fold_floor = [0-9.]+", "fold_floor = 0.05", text)
    path.write_text(text)
    with pytest.raises(IllrailError, match="window is closed at tt"):
        sizing.size(KIT, project, ratio_path=measured_ratio(project))

    # the same check names whichever corner it is given
    table = tables.load_all(KIT, project)[("n", "tt")]
    mirror = {"w": 0.55, "l": 10.0}
    cascode = {"w": 5.09, "l": 1.0}
    with pytest.raises(IllrailError, match="window is closed at ff_hot"):
        rrgm.open_window(table, mirror, cascode, 0.5e-6, 0.025e-6, "ff_hot")
    lower, upper = rrgm.open_window(table, {"w": 1.33, "l": 10.0}, cascode, 0.5e-6, 0.125e-6, "ff_hot")
    assert upper > lower


def test_narrow_bias_device_drawn_long():
    print("design-review finding 14: a W/L under the minimum width is drawn long, then in series")
    assert devices.draw(KIT, "wide", 5.0, 1.0) == (5.0, 1.0, 1)
    width, length, series = devices.draw(KIT, "long", 0.042, 1.0)
    assert (width, series) == (0.42, 1) and length == pytest.approx(10.0)
    width, length, series = devices.draw(KIT, "stacked", 0.0084, 1.0)
    assert (width, series) == (0.42, 3) and length == pytest.approx(50.0 / 3, abs=0.01)
    assert width / (length * series) == pytest.approx(0.0084, rel=0.01)
    with pytest.raises(IllrailError, match="cannot be drawn"):
        devices.draw(KIT, "none", 0.0, 1.0)


def test_reference_current_hand_calculation(sized_project, design):
    project = sized_project
    print("reference current at tt against n UT ln(K) / R, with n and R from the fixture tables")
    table = tables.load_all(KIT, project)[("n", "tt")]
    resistor = resistors.load_all(KIT, project)["tt"]
    cell = design["rrgm"]
    reference = cell["devices"]["reference_n"]
    resistance = cell["resistor"]["segments"] * (resistor.head + resistor.per_um * cell["resistor"]["segment_l"])
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    slope = 1 / (thermal * table.plateau(reference["l"]))
    written_out = slope * thermal * math.log(cell["reference_units"]) / resistance
    result = predict.predict(KIT, design, project)["rrgm"]["corners"]["tt"]
    print(f"n = {slope:.3f}, R = {resistance / 1e3:.1f} kohm, written out {written_out * 1e6:.3f} uA, "
          f"weak-inversion model {result['i_ref_ua']:.3f} and {result['i_ref_weak_ua']:.3f} uA from the tables")
    assert result["i_ref_weak_ua"] == pytest.approx(written_out * 1e6, rel=1e-3)

    # moderate inversion lowers the current below the weak-inversion value, by well under a factor of 2
    assert 0.7 < result["i_ref_ua"] / (written_out * 1e6) < 1.0

    # The reference branches run at a share of I. The p tails copy MR3 in the ratio of their widths, each width
    # with its own correction from the width sweep at the gate voltage between them.
    share = cell["reference_share"]
    copy, tail = cell["devices"]["copy_p"], cell["devices"]["tail_p"]
    table_p = tables.load_all(KIT, project)[("p", "tt")]
    gate = tables.vgs_at(table_p, result["i_ref_ua"] * 1e-6, copy["w"], copy["l"])
    ratio = (tail["w"] * table_p.width_factor(tail["w"], tail["l"], gate)
             / (copy["w"] * table_p.width_factor(copy["w"], copy["l"], gate)))
    print(f"branch {result['i_ref_ua']:.4f} uA at a share of {share:g}, copy ratio {ratio:.4f}, "
          f"unit {result['unit_ua']:.4f} uA")
    assert result["unit_ua"] == pytest.approx(result["i_ref_ua"] * ratio, rel=2e-3)
    assert result["unit_ua"] == pytest.approx(design["unit_current_ua"], rel=0.02)
    assert result["i_ref_ua"] == pytest.approx(share * design["unit_current_ua"], rel=0.02)


@pytest.mark.parametrize("source", ["fixture", "committed"])
def test_resistor_solved_through_the_drawn_copy(design, source):
    print(f"unit current at tt through the drawn copies against the target times the trim, {source} design")
    if source == "committed":
        design = json.loads((ROOT / "designs" / "sky130" / "rrcomp.json").read_text())
    cell = design["rrgm"]
    wanted = design["unit_current_ua"] * design["trims"]["unit_current"]
    found = cell["corners"]["tt"]["unit_ua"]
    branch = cell["corners"]["tt"]["i_ref_ua"]
    print(f"unit {found:.4f} uA against {wanted:.4f} uA, branch {branch:.4f} uA at a share of "
          f"{cell['reference_share']:g}, copy drawn at {cell['copy_corner']}")
    assert found == pytest.approx(wanted, rel=1e-3)

    # The committed copy is drawn at ff_hot, where its width correction differs from tt's, so the branch sits
    # well off the plain share of the unit current; the fixture has tt alone and sits on it.
    if source == "committed":
        assert abs(branch / (cell["reference_share"] * found) - 1) > 0.01


def test_slewing_current_hand_calculation(sized_project, design):
    project = sized_project
    print("slewing current at Vcm 1.65 V: two tails of the unit current")
    result = predict.predict(KIT, design, project)["rrgm"]["corners"]["tt"]
    assert result["1.65"]["slew_ua"] == pytest.approx(2 * result["unit_ua"], rel=1e-3)
    assert result["1.65"]["slew_ua"] == pytest.approx(1.0, rel=0.05)


def test_reference_bench_against_prediction(tmp_path):
    print("running the reference testbench at tt and comparing i_ref_ua with the committed prediction")
    run_bench("reference", ("rrin", "rrgm"), tmp_path)
    figures = post.reference(tmp_path, "tt", ROOT / "designs" / "sky130" / "prediction.json")
    print(f"figures {figures}")
    assert figures["i_ref_err_pct"] < 5
    share = json.loads((ROOT / "designs" / "sky130" / "rrcomp.json").read_text())["rrgm"]["reference_share"]
    assert 0.4 < figures["i_ref_pred_ua"] / share < 0.6


def test_bias1_hand_calculation(sized_project, design):
    project = sized_project
    print("Bias1 at tt: vdd less the Vsg of MB10 and of MB11 at the feed current, and its upper bound")
    table_p = tables.load_all(KIT, project)[("p", "tt")]
    cell = design["rrgm"]
    devices = cell["devices"]
    fold, cascode = devices["fold"], devices["cascode_p"]
    unit = design["unit_current_ua"] * 1e-6
    most = unit * (2 + cell["fold_floor"])
    drop = table_p.at_current("vdsat", most, fold["w"], fold["l"])
    upper = 3.3 - drop - table_p.at_current("vgs", most, cascode["w"], cascode["l"], drop)
    source, stacked = devices["bias1_source"], devices["bias1_cascode"]
    feed = devices["feed1"]["current_ua"] * 1e-6
    first = table_p.at_current("vgs", feed, source["w"], source["l"] * source["series"])
    level = 3.3 - first - table_p.at_current("vgs", feed, stacked["w"], stacked["l"] * stacked["series"], first)
    entry = cell["corners"]["tt"]
    print(f"upper bound written out {upper:.3f} V, sizing {entry['bias1_upper_v']:.3f} V; "
          f"Bias1 written out {level:.3f} V, sizing {entry['bias1_v']:.3f} V")
    assert entry["bias1_upper_v"] == pytest.approx(upper, abs=2e-3)
    assert entry["bias1_v"] == pytest.approx(level, abs=3e-3)
    assert first == pytest.approx(1.1, abs=0.01), "MB10 is sized for the folding-source drop of the targets"


def test_floor_hand_calculation(sized_project, design):
    project = sized_project
    print("floor at tt: folding source less what the n pairs draw with inp at vdd, both from the tables")
    found = tables.load_all(KIT, project)
    cell = design["rrgm"]
    unit = design["unit_current_ua"] * 1e-6
    entry = cell["corners"]["tt"]
    least, drop = rrgm.floor_current((found[("n", "tt")], found[("p", "tt")]), design, cell["devices"], unit,
                                     entry["bias1_v"], 3.3)
    print(f"floor {least * 1e9:.1f} nA at a folding-source drop of {drop:.3f} V")
    assert least == pytest.approx(unit * cell["fold_floor"], rel=0.02), "the folding sources are sized for d at tt"
    assert entry["floor_ua"] == pytest.approx(least * 1e6, abs=1e-3)

    # without the drain-voltage and width terms the floor is the width ratio alone
    plain = unit * cell["devices"]["fold"]["w"] / cell["devices"]["tail_p"]["w"] - 2 * unit
    print(f"width ratio alone gives {plain * 1e9:.1f} nA")
    assert abs(plain - least) < 0.5 * least


def test_startup_drive_hand_calculation(sized_project, design):
    project = sized_project
    print("MSU2 in operation at tt: biasp less Bias2, both worked out from the tables")
    found = tables.load_all(KIT, project)
    table_n, table_p = found[("n", "tt")], found[("p", "tt")]
    cell = design["rrgm"]
    devices = cell["devices"]
    unit = design["unit_current_ua"] * 1e-6
    tail = devices["tail_p"]
    biasp = 3.3 - table_p.at_current("vgs", unit, tail["w"], tail["l"])
    branch = devices["feed2"]["current_ua"] * 1e-6
    bottom, top = devices["bias2_bottom"], devices["bias2_top"]
    node = table_n.at_current("vgs", branch, bottom["w"], bottom["l"])
    bias2 = node + table_n.at_current("vgs", branch, top["w"], top["l"], node)
    entry = cell["corners"]["tt"]
    print(f"biasp {biasp:.3f} V, Bias2 {bias2:.3f} V, drive {biasp - bias2:.3f} V, "
          f"bounded current {entry['startup_current_na']:.4f} nA")
    assert entry["startup_drive_v"] == pytest.approx(biasp - bias2, abs=0.01)
    assert entry["bias2_v"] == pytest.approx(bias2, abs=0.01)
    assert entry["startup_current_na"] < 0.01
