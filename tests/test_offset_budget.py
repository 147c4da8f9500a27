# Offset budget of rrcomp

import json
import math
import tomllib
import os
import re
from pathlib import Path

import pytest

from illrail import kit as kits
from illrail import offset_budget
from illrail.errors import IllrailError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RECORD = CASES / "offset" / "sigma_sim.toml"
KIT = kits.get("sky130")
COMBINED = "sky130A/libs.tech/combined"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def design():
    return json.loads((ROOT / "designs" / "sky130" / "rrcomp.json").read_text())


def real_library():
    return PDK_ROOT / COMBINED


@pytest.fixture(scope="module")
def result():
    print("working out the budget from the kit, the design file and the typical-corner tables")
    return offset_budget.budget(KIT, design(), CASES / "tables")


def small_kit(root, global_text=None, subckt_edit=None):
    """A kit holding only the tt_mm section, the matching constants and the two device headers of the real kit."""
    source = real_library() / "continuous"
    target = Path(root) / COMBINED
    (target / "continuous").mkdir(parents=True)
    (target / "sky130.lib.spice").write_text(
        ".lib tt_mm\n.param MC_MM_SWITCH=1\n.param mismatch_factor=1\n"
        ".include continuous/models_global.spice\n.include continuous/models_fet.spice\n.endl tt_mm\n")
    if global_text is None:
        text = (source / "models_global.spice").read_text()
        global_text = "".join(f"{line}\n" for line in text.splitlines() if "sw_mm_vth0_sky130_fd_pr__" in line)
        global_text = ".param\n" + global_text
    (target / "continuous" / "models_global.spice").write_text(global_text)
    fets = (source / "models_fet.spice").read_text()
    headers = []
    for device in KIT.devices.values():
        match = re.search(rf"^\.subckt\s+{device.subckt}\s.*?^\.model\b", fets, re.S | re.M)
        headers.append(match.group(0)[: -len(".model")] + f".ends {device.subckt}\n")
    text = "\n".join(headers)
    if subckt_edit:
        text = subckt_edit(text)
    (target / "continuous" / "models_fet.spice").write_text(text)
    return root


# kit coefficients

def test_kit_threshold_coefficients():
    print("reading the threshold mismatch of both devices from the tt_mm section")
    found = offset_budget.kit_mismatch(KIT)
    for polarity, entry in found.items():
        print(f"{entry.subckt}: {entry.threshold_mv_um:.2f} mV um per device, A_VT {entry.pelgrom_vt_mv_um:.2f} mV um")
    assert found["n"].threshold_mv_um == pytest.approx(8.2)
    assert found["p"].threshold_mv_um == pytest.approx(12.0)
    assert found["n"].pelgrom_vt_mv_um == pytest.approx(11.6, abs=0.01)
    assert found["p"].pelgrom_vt_mv_um == pytest.approx(16.97, abs=0.01)


def test_sizing_coefficients_follow_the_kit():
    print("the pair coefficients that the rrin sizing holds against those of the tt_mm section")
    found = offset_budget.kit_mismatch(KIT)
    for polarity, entry in found.items():
        held = KIT.device(polarity).pelgrom_mv_um
        print(f"{polarity}: sizing {held:.2f} mV um, kit pair {entry.pelgrom_vt_mv_um:.2f} mV um")
        assert held == pytest.approx(entry.pelgrom_vt_mv_um, rel=0.005)


def test_kit_has_no_current_factor_mismatch():
    print("the kit varies the threshold only; its oxide term is commented out")
    for entry in offset_budget.kit_mismatch(KIT).values():
        assert entry.beta_pct_um == 0.0
        assert entry.beta_name == ""
        assert "deltox" in entry.inactive


def test_current_factor_term_is_read(tmp_path, monkeypatch):
    print("a mobility term scaled as 1/sqrt(l*w*mult) is read as the current factor")
    term = "sw_mm_u0_test*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    small_kit(tmp_path, subckt_edit=lambda text: text.replace("* + mulu0  = sw_u0_sky130_fd_pr__nfet_g5v0d10v5",
                                                              f"+ mulu0 = {{1+{term}}}"))
    models = tmp_path / COMBINED / "continuous" / "models_global.spice"
    models.write_text(models.read_text() + "+ sw_mm_u0_test = 1.5e-2\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    found = offset_budget.kit_mismatch(KIT)
    assert found["n"].beta_pct_um == pytest.approx(1.5)
    assert found["p"].beta_pct_um == 0.0

    print("the n mirror grows by its current term and the p folding sources stay as they were")
    groups = {group.name: group.sigma_mv for group in offset_budget.budget(KIT, design(), CASES / "tables").groups}
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    result = offset_budget.budget(KIT, design(), CASES / "tables")
    plain = {group.name: group.sigma_mv for group in result.groups}
    print(f"mirror {plain['mirror']:.3f} mV without, {groups['mirror']:.3f} mV with the current term")
    mirror = design()["rrgm"]["devices"]["mirror"]
    current = 2 * result.unit_ua + result.floor_ua
    current_term = math.sqrt(2) * 1.5e-2 / math.sqrt(mirror["w"] * mirror["l"]) * current / result.gm_in_us * 1e3
    assert groups["mirror"] == pytest.approx(math.hypot(plain["mirror"], current_term), rel=0.01)
    assert groups["folding sources"] == pytest.approx(plain["folding sources"])


# budget against simulation

def test_budget_against_simulated_sigma(result):
    print(f"budget {result.total_mv:.3f} mV against the record {RECORD.relative_to(ROOT)}")
    if not RECORD.exists():
        pytest.fail(f"{RECORD.relative_to(ROOT)} is missing: the simulated sigma of the 60-sample offset run must be "
                    f"recorded there before the budget can be checked")
    record = offset_budget.read_record(RECORD)

    # the record must belong to the committed devices, or the comparison is stale
    drawn = tomllib.loads(RECORD.read_text()).get("design", {})
    for cell, device in (("rrgm", "mirror"), ("rrin", "input_n"), ("rrin", "input_p"), ("rrgm", "fold")):
        size = design()[cell]["devices"][device]
        assert drawn.get(device) == [size["w"], size["l"]], (
            f"{RECORD.relative_to(ROOT)} was written for {device} at {drawn.get(device)}, but the design draws it at "
            f"{size['w']}/{size['l']} um: rerun the 60-sample offset run and rewrite the record")
    ratio = offset_budget.compare(result.total_mv, record["sigma_mv"])
    print(f"simulated {record['sigma_mv']:.3f} mV over {record['samples']} samples, budget/simulated {ratio:.3f}")


def test_mirror_dominates(result):
    print("the mirror is the largest group and the cascodes and comparator are negligible")
    sizes = {group.name: group.sigma_mv for group in result.groups}
    for name, value in sizes.items():
        print(f"{name}: {value:.4f} mV")
    assert result.dominant == "mirror"
    assert all(sizes["mirror"] > value for name, value in sizes.items() if name != "mirror")
    assert max(sizes["p cascodes"], sizes["n cascodes"], sizes["comparator"]) < 0.05
    assert result.total_mv == pytest.approx(math.sqrt(sum(value ** 2 for value in sizes.values())))


def test_dominant_in_either_order():
    print("the greater of two unequal groups wins in both orders")
    small = offset_budget.Group("small", ("A",), 0.5, "")
    large = offset_budget.Group("large", ("B",), 1.5, "")
    assert offset_budget.dominant([small, large]) == "large"
    assert offset_budget.dominant([large, small]) == "large"
    with pytest.raises(IllrailError, match="no groups"):
        offset_budget.dominant([])


def test_ratio_limits():
    print("ratios just inside and just past each limit of the window")
    low, high = offset_budget.RATIO_LIMITS
    assert offset_budget.compare(low * 1.001, 1.0) == pytest.approx(low * 1.001)
    assert offset_budget.compare(high * 0.999, 1.0) == pytest.approx(high * 0.999)
    for ratio in (low * 0.999, high * 1.001, 0.5, 2.0):
        with pytest.raises(IllrailError, match="outside"):
            offset_budget.compare(ratio, 1.0)
    with pytest.raises(IllrailError, match="cannot compare"):
        offset_budget.compare(2.0, 0.0)


# refusals

def test_missing_model_library(tmp_path, monkeypatch):
    print("a kit folder without the model library is refused")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(IllrailError, match="not found"):
        offset_budget.kit_mismatch(KIT)


def test_missing_included_file(tmp_path, monkeypatch):
    print("a section that includes a file that is not there is refused")
    small_kit(tmp_path)
    (tmp_path / COMBINED / "continuous" / "models_fet.spice").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(IllrailError, match="models_fet.spice.*not found"):
        offset_budget.kit_mismatch(KIT)


def test_missing_coefficient(tmp_path, monkeypatch):
    print("a matching constant that the kit does not define is refused")
    text = (real_library() / "continuous" / "models_global.spice").read_text()
    kept = "".join(f"{line}\n" for line in text.splitlines()
                   if "sw_mm_vth0_sky130_fd_pr__" in line and "pfet_g5v0d10v5 " not in line)
    small_kit(tmp_path, global_text=".param\n" + kept)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(IllrailError, match="sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 is not defined"):
        offset_budget.kit_mismatch(KIT)


def test_garbled_coefficient(tmp_path, monkeypatch):
    print("a matching constant that is not a number is refused")
    small_kit(tmp_path, global_text=".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-0x3\n"
                                    "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(IllrailError, match="is not a number"):
        offset_budget.kit_mismatch(KIT)


def test_uncovered_mismatch_term(tmp_path, monkeypatch):
    print("an active oxide mismatch term is refused rather than left out")
    small_kit(tmp_path, subckt_edit=lambda text: re.sub(r"^\* \+ deltox = (.*)$", r"+ deltox = {\1}", text,
                                                        count=1, flags=re.M))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(IllrailError, match="mismatch on deltox is not covered"):
        offset_budget.kit_mismatch(KIT)


def test_unread_mismatch_term(tmp_path, monkeypatch):
    print("a mismatch term that is not in a braced expression is refused rather than skipped")
    small_kit(tmp_path, subckt_edit=lambda text: text.replace("* + deltox", "+ deltox", 1))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(IllrailError, match="outside a braced or quoted expression"):
        offset_budget.kit_mismatch(KIT)


def test_mismatch_without_area_scaling(tmp_path, monkeypatch):
    print("a threshold term that does not scale with the gate area is refused")
    small_kit(tmp_path, subckt_edit=lambda text: text.replace("AGAUSS(0,1.0,1)/sqrt(l*w*mult)}",
                                                              "AGAUSS(0,1.0,1)/sqrt(w*mult)}", 1))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(IllrailError, match="does not scale"):
        offset_budget.kit_mismatch(KIT)


def test_mismatch_switched_off(tmp_path, monkeypatch):
    print("a tt_mm section that leaves MC_MM_SWITCH at 0 is refused")
    small_kit(tmp_path)
    library = tmp_path / COMBINED / "sky130.lib.spice"
    library.write_text(library.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(IllrailError, match="MC_MM_SWITCH"):
        offset_budget.kit_mismatch(KIT)


def test_missing_device():
    print("a design file without MSN2 is refused")
    broken = design()
    broken["rrgm"]["instances"] = [row for row in broken["rrgm"]["instances"] if row["name"] != "MSN2"]
    with pytest.raises(IllrailError, match="rrgm has no device MSN2"):
        offset_budget.budget(KIT, broken, CASES / "tables")


def test_unequal_signal_pair_is_refused():
    print("MN1 drawn at half the width of MN2 is refused, because the pair's gm comes from one input device")
    broken = design()
    devices = broken["rrin"]["devices"]
    devices["input_n_half"] = dict(devices["input_n"], w=devices["input_n"]["w"] / 2)
    for row in broken["rrin"]["instances"]:
        if row["name"] == "MN1":
            row["device"] = "input_n_half"
    with pytest.raises(IllrailError, match="MN1 and MN2 are drawn at different sizes"):
        offset_budget.budget(KIT, broken, CASES / "tables")


def test_missing_operating_point():
    print("a design file without the floor current at tt is refused")
    broken = design()
    del broken["rrgm"]["corners"]["tt"]["floor_ua"]
    with pytest.raises(IllrailError, match="operating point"):
        offset_budget.budget(KIT, broken, CASES / "tables")


# record of the simulated sigma

RECORD_TEXT = '[vcm1p65]\nsamples = 60\nsigma_mv = 2.2\nmean_mv = 0.1\nrun = "signoff sim, 60 samples"\n'


def test_record_is_read(tmp_path):
    print("a complete record is read")
    path = tmp_path / "sigma_sim.toml"
    path.write_text(RECORD_TEXT)
    assert offset_budget.read_record(path) == {"samples": 60, "sigma_mv": 2.2, "mean_mv": 0.1,
                                               "run": "signoff sim, 60 samples"}


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    (RECORD_TEXT.replace("[vcm1p65]", "[vcm0p25]"), r"no table \[vcm1p65\]"),
    (RECORD_TEXT.replace("sigma_mv = 2.2\n", ""), "lacks sigma_mv"),
    (RECORD_TEXT.replace("2.2", '"2.2"'), "is not a number"),
    (RECORD_TEXT.replace("2.2", "0.0"), "is not positive"),
    (RECORD_TEXT.replace("= 60", "= 1"), "not a count"),
    (RECORD_TEXT.replace('"signoff sim, 60 samples"', '""'), "does not name the run"),
    (RECORD_TEXT.replace("= 2.2", "= 2.2.1"), "cannot be read"),
])
def test_record_refusals(tmp_path, text, message):
    print(f"a broken record is refused with: {message}")
    path = tmp_path / "sigma_sim.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(IllrailError, match=message):
        offset_budget.read_record(path)
