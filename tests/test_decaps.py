# Decoupling capacitors of the bias nets

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from illrail import decaps
from illrail import kit as kits
from illrail.errors import IllrailError
from illrail.tables import Table

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.get("sky130")
CORNERS = ["tt", "ff_hot"]
RECORD = """run = "a recovery run"
[net_capacitance_ff]
bias1 = 26.2
bias2 = 37.6
biasn = 338.0
biasp = 2421.4
[kick_mv.tt]
bias1 = 209.1
bias2 = 177.7
biasn = 9.8
biasp = 2.2
[kick_mv.ff_hot]
bias1 = 184.0
bias2 = 165.7
biasn = 13.0
biasp = 2.5
"""


@pytest.fixture
def design():
    return json.loads((ROOT / "designs" / "sky130" / "rrcomp.json").read_text())


def write(tmp_path, text):
    path = tmp_path / "kicks.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("kicks", [[209.1, 184.0], [184.0, 209.1]])
def test_required_capacitance_takes_the_greatest_kick(kicks):
    print("bias1 with 26.2 fF of its own and kicks of", kicks)
    assert decaps.required_ff(kicks, 26.2, 26.2, 16.0) == pytest.approx(26.2 * 209.1 / 16.0 - 26.2)


def test_required_capacitance_counts_the_capacitor_already_in_place():
    # 13 mV measured with 316 fF on a net of 26 fF: the charge is 13 x 342 fF mV
    assert decaps.required_ff([13.0], 342.0, 26.0, 16.0) == pytest.approx(13.0 * 342.0 / 16.0 - 26.0)


def test_required_capacitance_takes_the_net_as_it_is_now():
    # the same charge on a net whose own gates grew from 37.6 to 50.1 fF
    assert decaps.required_ff([177.7], 37.6, 50.1, 16.0) == pytest.approx(177.7 * 37.6 / 16.0 - 50.1)


def test_kick_under_the_target_needs_no_capacitor():
    assert decaps.required_ff([15.9], 300.0, 300.0, 16.0) == 0.0
    assert decaps.required_ff([16.1], 300.0, 300.0, 16.0) == pytest.approx(300.0 * 0.1 / 16.0)


def test_required_capacitance_refuses_bad_inputs():
    with pytest.raises(IllrailError, match="target must be positive"):
        decaps.required_ff([20.0], 26.0, 26.0, 0.0)
    with pytest.raises(IllrailError, match="own capacitance must be positive"):
        decaps.required_ff([20.0], 26.0, 0.0, 16.0)


def test_size_rounds_the_width_up_on_the_grid():
    device = decaps.size(KIT, "decap_bias1", "p", 316.4, 10.0)
    print("bias1 capacitor", device)
    assert device["w"] == pytest.approx(11.55)
    assert device["capacitance_ff"] >= 316.4
    assert decaps.size(KIT, "decap_biasn", "n", 0.0, 10.0)["w"] == KIT.min_width
    with pytest.raises(IllrailError, match="longer than"):
        decaps.size(KIT, "decap_bias2", "n", 300.0, 20.5)


def test_bias1_capacitance_by_hand(design):
    # MCP1, MCP2 and MB11 saturated, at two thirds of 2.74 fF/um2
    cells = design["rrgm"]["devices"]
    area = 2 * cells["cascode_p"]["w"] * cells["cascode_p"]["l"] + cells["bias1_cascode"]["w"] * cells["bias1_cascode"]["l"]
    found = decaps.gate_capacitance_ff(KIT, decaps.gate_area(design["rrin"], cells, design["rrgm"]["instances"], "bias1"))
    print(f"bias1: {found:.1f} fF from the tool, {2 / 3 * 2.74 * area:.1f} fF written out")
    assert found == pytest.approx(2 / 3 * 2.74 * area, rel=1e-6)


def test_net_capacitance_against_the_review_simulation(design):
    # benches/review/bias_kick.py --corner tt on this design, 2026-12-25: the capacitance of each net from its
    # impedance at 1 GHz at Vcm 0.5 V before the first step, with the decoupling capacitors in place. MB4's gate
    # sees nb1 move with it, so Bias2 carries less than its gate area says.
    measured = {"bias1": 268.2, "bias2": 446.4, "biasp": 2134.1}
    found = decaps.net_capacitance_ff(KIT, design)
    for net, value in measured.items():
        print(f"{net}: {found[net]:.1f} fF from the gate areas and the capacitor, {value} fF simulated")
        assert 0.95 < found[net] / value < 1.25


def test_capacitor_holds_the_kick_by_hand(design):
    # the charge that came through the coupling capacitances, over the net with its capacitor
    record = decaps.load_record(ROOT / "designs" / "sky130" / "kicks.toml", list(design["rrgm"]["corners"]))
    target = 16.0
    for net in ("bias1", "bias2"):
        entry = design["rrgm"]["decoupling"][net]
        own, placed = entry["own_ff"], design["rrgm"]["devices"][f"decap_{net}"]["capacitance_ff"]
        charge = max(kicks[net] for kicks in record["kick_mv"].values()) * record["net_capacitance_ff"][net]
        kick = charge / (own + placed)
        print(f"{net}: {charge / 1e3:.2f} fC over {own + placed:.0f} fF gives {kick:.1f} mV")
        assert 0.95 * target <= kick <= 1.001 * target


@pytest.mark.parametrize("coefficient, passes", [(9.99, False), (10.0, True), (10.01, True)])
def test_inversion_check_at_its_edge(coefficient, passes):
    if passes:
        decaps.check_inversion(coefficient, "biasn", "tt", 1.1)
    else:
        with pytest.raises(IllrailError, match="MIM"):
            decaps.check_inversion(coefficient, "biasn", "tt", 1.1)


def test_inversion_from_the_tables_rises_with_the_gate_voltage():
    table = Table.load(ROOT / "tests" / "cases" / "tables", "n", "tt")
    low, high = decaps.inversion(table, 0.9, 10.0, 27.0), decaps.inversion(table, 1.8, 10.0, 27.0)
    print(f"n capacitor: inversion coefficient {low:.2f} at 0.9 V and {high:.1f} at 1.8 V")
    assert low < decaps.STRONG_INVERSION < high


def test_capacitance_per_area_against_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = f"""* gate capacitance per area
.lib {models} tt
vn gn 0 2
vp gp 0 -2
xn 0 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1
xp 0 gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 nf=1
.control
set num_threads=1
op
let cn = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let cp = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
echo "cgg_n = $&cn"
echo "cgg_p = $&cp"
.endc
.end
"""
    (tmp_path / "cap.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("cgg_"))
    assert set(values) == {"cgg_n", "cgg_p"}, done.stdout[-1000:]
    for polarity in ("n", "p"):
        simulated = float(values[f"cgg_{polarity}"]) * 1e15 / 100.0
        print(f"{polarity}: {simulated:.3f} fF/um2 simulated, {KIT.device(polarity).inversion_cap_ff_um2} in the kit")
        assert simulated == pytest.approx(KIT.device(polarity).inversion_cap_ff_um2, rel=0.02)


def test_record_is_read(tmp_path):
    record = decaps.load_record(write(tmp_path, RECORD), CORNERS)
    assert record["kick_mv"]["ff_hot"]["biasn"] == 13.0 and record["net_capacitance_ff"]["bias1"] == 26.2


@pytest.mark.parametrize("text, message", [
    (RECORD.replace('run = "a recovery run"\n', ""), "lacks 'run'"),
    (RECORD.replace("[kick_mv.ff_hot]", "[kick_mv.ff_cold]"), "lacks 'ff_hot'"),
    (RECORD.replace("biasn = 13.0", "biasn = -1.0"), "must be positive"),
    (RECORD.replace("bias2 = 37.6", "bias2 = 0.0"), "must be positive"),
    (RECORD.replace("bias1 = 209.1", 'bias1 = "large"'), "garbled"),
    (RECORD.replace("[net_capacitance_ff]", "[net_capacitance_ff"), "cannot be read"),
])
def test_garbled_record_fails(tmp_path, text, message):
    with pytest.raises(IllrailError, match=message):
        decaps.load_record(write(tmp_path, text), CORNERS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(IllrailError, match="not found"):
        decaps.load_record(tmp_path / "absent.toml", CORNERS)


def write_logs(folder, corners, text="kick_bias1_mv = 16.04\nkick_bias2_mv = 14.86\nkick_biasn_mv = 9.61\nkick_biasp_mv = 2.30\n"):
    for corner in corners:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "post.log").write_text("post recovery: kick of bias1 at Vcm 0.5 V: +16.0 mV\n" + text)


def test_record_is_written_from_the_post_logs_and_read_back(tmp_path, design):
    write_logs(tmp_path / "runs", CORNERS)
    kicks = decaps.read_kicks(tmp_path / "runs", CORNERS)
    text = decaps.record_text('a "quoted" run', decaps.net_capacitance_ff(KIT, design), kicks)
    record = decaps.load_record(write(tmp_path, text), CORNERS)
    print("record written and read back:", record["run"], record["kick_mv"]["tt"])
    assert record["kick_mv"]["ff_hot"] == {"bias1": 16.04, "bias2": 14.86, "biasn": 9.61, "biasp": 2.3}
    assert record["run"] == 'a "quoted" run'
    assert record["net_capacitance_ff"]["bias1"] == pytest.approx(
        design["rrgm"]["decoupling"]["bias1"]["own_ff"] + design["rrgm"]["devices"]["decap_bias1"]["capacitance_ff"], abs=0.1)


def test_record_refuses_a_missing_corner_or_figure(tmp_path):
    write_logs(tmp_path / "runs", ["tt"])
    with pytest.raises(IllrailError, match="no recovery post log"):
        decaps.read_kicks(tmp_path / "runs", CORNERS)
    write_logs(tmp_path / "short", CORNERS, "kick_bias1_mv = 16.04\n")
    with pytest.raises(IllrailError, match="no kick figure for bias2, biasn, biasp"):
        decaps.read_kicks(tmp_path / "short", CORNERS)
    write_logs(tmp_path / "garbled", CORNERS, "kick_bias1_mv = high\n")
    with pytest.raises(IllrailError, match="cannot read"):
        decaps.read_kicks(tmp_path / "garbled", CORNERS)
