# Mobility ratio

import json

import numpy as np
import pytest

from illrail import kit as kits
from illrail import ratio, tables
from illrail.errors import IllrailError


def two_point_mobility(table, length):
    """uCox from the first and last points of the fit band, as a hand calculation would take them."""
    band = ratio.fit_band(table, length)
    first, last = band[0], band[-1]
    current = table.curve("id", length)
    slope = (np.sqrt(current[last]) - np.sqrt(current[first])) / (table.vgs[last] - table.vgs[first])
    return 2 * slope**2 / (table.width / length)


def test_ratio_against_two_table_points(project):
    print("ratio at tt against two table points of each device")
    folder = project / "build" / "tables" / "sky130"
    table_n, table_p = tables.Table.load(folder, "n", "tt"), tables.Table.load(folder, "p", "tt")
    measured = ratio.measure(kits.get("sky130"), project)["corners"]["tt"]["ratio_p_to_n"]
    by_hand = two_point_mobility(table_p, 10.0) / two_point_mobility(table_n, 10.0)
    print(f"measured {measured:.4f}, by two points {by_hand:.4f}")
    assert measured == pytest.approx(by_hand, rel=0.03)
    assert 0.25 < measured < 0.5


def test_ratio_output_names_method_and_range(project):
    print("ratio output carries its method and fit range")
    result = ratio.measure(kits.get("sky130"), project)
    assert "sqrt(ID)" in result["method"]
    assert result["conditions"]["fit_band_gm_id"] == [4.0, 8.0]
    low, high = result["corners"]["tt"]["fit_vgs_n_v"]
    assert 0.5 < low < high < 2.0


def test_garbled_ratio_file_fails(tmp_path):
    print("loading a ratio file with a negative ratio and one cut short")
    path = tmp_path / "ratio.json"
    path.write_text(json.dumps({"corners": {"tt": {"ratio_p_to_n": -0.3}}}))
    with pytest.raises(IllrailError, match="garbled"):
        ratio.load(path)
    path.write_text('{"corners": {"tt": ')
    with pytest.raises(IllrailError, match="garbled"):
        ratio.load(path)
    with pytest.raises(IllrailError, match="not found"):
        ratio.load(tmp_path / "none.json")
