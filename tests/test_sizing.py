# Input stage sizing

import json
import re

import pytest

from illrail import cli
from illrail import kit as kits
from illrail import devices, predict, sizing, views
from illrail.errors import IllrailError

from conftest import ROOT, listing

KIT = kits.get("sky130")


def measured_ratio(project, invert=False):
    from illrail import ratio

    result = ratio.measure(KIT, project)
    if invert:
        for entry in result["corners"].values():
            entry["ratio_p_to_n"] = round(1 / entry["ratio_p_to_n"], 4)
    path = project / "designs" / "sky130" / ("ratio_inverted.json" if invert else "ratio.json")
    path.write_text(json.dumps(result))
    return path


def test_p_pair_follows_the_measured_ratio(project):
    print("sizing at tt and comparing W/L(n):W/L(p) with the ratio")
    design = sizing.size(KIT, project, ratio_path=measured_ratio(project))
    devices = design["rrin"]["devices"]
    aspect_n = devices["input_n"]["w"] / devices["input_n"]["l"]
    aspect_p = devices["input_p"]["w"] / devices["input_p"]["l"]
    assert aspect_n / aspect_p == pytest.approx(design["rrin"]["ratio_used"], rel=0.01)
    assert devices["input_n"]["w"] * devices["input_n"]["l"] >= design["rrin"]["gate_area_target_um2"]["n"]
    assert devices["input_p"]["w"] * devices["input_p"]["l"] >= design["rrin"]["gate_area_target_um2"]["p"]
    assert 0.3 <= devices["input_n"]["inversion"] <= 1.0
    assert design["rrin"]["warnings"] == []


def test_inverted_ratio_breaks_gm(project):
    print("design-review finding 6: an inverted ratio must show in the predicted gm variation")
    design = sizing.size(KIT, project, ratio_path=measured_ratio(project, invert=True))
    result = predict.predict(KIT, design, project)
    print(f"predicted variation with the inverted ratio: {result['rrin']['worst_var_pct']:.1f}%")
    assert result["rrin"]["worst_var_pct"] > 20
    assert any("inversion coefficient" in warning for warning in design["rrin"]["warnings"])


@pytest.mark.parametrize("width, length, message", [
    (0.41, 6.0, "below the kit's minimum of 0.42 um"),
    (0.42, 20.01, "longer than the kit's 20 um"),
    (0.42, 0.49, "shorter than the kit's 0.5 um"),
])
def test_size_outside_the_bins_fails(width, length, message):
    print(f"design-review finding 14: W = {width} um, L = {length} um must be refused")
    with pytest.raises(IllrailError, match=message):
        devices.check_bins(KIT, "device", width, length)


def test_sizes_at_the_bin_edges_pass():
    print("W = 0.42 um and L = 20 um are inside the bins")
    devices.check_bins(KIT, "device", 0.42, 20.0)
    devices.check_bins(KIT, "device", 0.42, 0.5)


def test_netlist_refuses_a_narrow_device_and_writes_nothing(project, tmp_path):
    print("a design file with a 0.4 um unit must not become a netlist")
    design = sizing.size(KIT, project, ratio_path=measured_ratio(project))
    design["rrin"]["devices"]["source_n"]["w"] = 0.4
    path = project / "designs" / "sky130" / "rrcomp.json"
    path.write_text(json.dumps(design))
    output = tmp_path / "cells"
    assert cli.main(["netlist", "--root", str(project), "--output", str(output)]) == 1
    assert not output.exists()


def test_unknown_kit_writes_nothing(project):
    print("illrail size --kit nokit")
    before = listing(project)
    assert cli.main(["size", "--kit", "nokit", "--root", str(project)]) == 1
    assert listing(project) == before


def test_garbled_table_writes_no_design(project):
    print("illrail size with a garbled table")
    measured_ratio(project)
    table = project / "build" / "tables" / "sky130" / "p_tt.json"
    table.write_text(table.read_text()[:1000])
    assert cli.main(["size", "--root", str(project)]) == 1
    assert not (project / "designs" / "sky130" / "rrcomp.json").exists()


def test_garbled_design_file_fails(project, tmp_path):
    print("illrail netlist and symbols with a garbled design file")
    path = project / "designs" / "sky130" / "rrcomp.json"
    path.write_text('{"kit": "sky130", "rrin": {"devices": ')
    for step in ("netlist", "symbols", "predict"):
        output = tmp_path / step
        assert cli.main([step, "--root", str(project), "--output", str(output)]) == 1
        assert not output.exists()
    with pytest.raises(IllrailError, match="garbled"):
        sizing.load(path)
    with pytest.raises(IllrailError, match="not found"):
        sizing.load(tmp_path / "none.json")


def test_garbled_targets_fail(tmp_path):
    print("targets with a negative unit current")
    path = tmp_path / "targets.toml"
    path.write_text("[rrin]\nunit_current_ua = -0.5\ngm_target_us = 8.5\npair_sigma_mv = 1.3\n"
                    "inversion = [0.3, 1.0]\nsource_gm_id = 6.0\nsource_length_um = 20.0\n")
    with pytest.raises(IllrailError, match="unit_current_ua must be positive"):
        sizing.load_targets(path)


def test_views_say_they_are_generated(project):
    print("netlist and symbol name their generator")
    design = sizing.size(KIT, project, ratio_path=measured_ratio(project))
    files = views.netlist(KIT, design, "the design file rrcomp.json")
    assert "Generated by 'illrail netlist'" in files["rrin.spice"]
    assert ".subckt rrin vdd vss inp inn fp1 fp2 fn1 fn2 biasn biasp" in files["rrin.spice"]
    assert " m=" not in files["rrin.spice"]
    symbol = views.symbol(design, "the design file rrcomp.json")
    assert "Generated by 'illrail symbols'" in symbol
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+) ", symbol)
    assert pins == design["rrin"]["ports"], "xschem takes the pin order from the symbol file"


def test_rrgm_views_follow_the_design(project):
    print("rrgm netlist: rrin as an instance, every device written out, no m=, pins in netlist order")
    design = sizing.size(KIT, project, ratio_path=measured_ratio(project))
    files = views.netlist(KIT, design, "the design file rrcomp.json")
    text = files["rrgm.spice"]
    assert ".subckt rrgm vdd vss inp inn out biasn biasp" in text
    assert "XIN vdd vss inp inn fp1 fp2 fn1 fn2 biasn biasp rrin" in text
    assert " m=" not in text
    assert len(re.findall(r"(?m)^XMR2_\d ", text)) == design["rrgm"]["reference_units"]
    assert len(re.findall(r"(?m)^XRR\d ", text)) == design["rrgm"]["resistor"]["segments"]
    symbol = views.symbol(design, "the design file rrcomp.json", "rrgm")
    assert re.findall(r"(?m)^B 5 .*\{name=(\w+) ", symbol) == design["rrgm"]["ports"]
    assert "name=out dir=out" in symbol


def test_garbled_rrgm_targets_fail(tmp_path):
    print("targets without the rrgm section, and with a reference of one unit")
    rrin = ("[rrin]\nunit_current_ua = 0.5\ngm_target_us = 8.5\npair_sigma_mv = 1.3\n"
            "inversion = [0.3, 1.0]\nsource_gm_id = 6.0\nsource_length_um = 20.0\n")
    path = tmp_path / "targets.toml"
    path.write_text(rrin)
    with pytest.raises(IllrailError, match="garbled.*rrgm"):
        sizing.load_targets(path)
    text = (ROOT / "designs" / "sky130" / "rrcomp.targets.toml").read_text()
    path.write_text(re.sub(r"reference_k = \d+", "reference_k = 1", text))
    with pytest.raises(IllrailError, match="reference_k must be a whole number of at least 2"):
        sizing.load_targets(path)
