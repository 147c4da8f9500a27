# Offset testbench figures

import shutil

import numpy as np
import pytest

from illrail import benches, post
from illrail.errors import IllrailError

from conftest import CASES, listing

OFFSET = CASES / "offset"
VDD = 3.3


def figures(folder, capsys):
    assert post.main(["offset", "--folder", str(folder), "--corner", "tt"]) == 0
    return benches.read_values(capsys.readouterr().out, ("vos_mv", "vos_abs_mv", "bracket_uv"))


@pytest.mark.parametrize("case, offset_mv", [("positive", 1.234), ("negative", -4.321)])
def test_offset_of_either_sign(capsys, case, offset_mv):
    print(f"reading the {case} search")
    found = figures(OFFSET / case, capsys)
    assert found["vos_mv"] == pytest.approx(offset_mv, abs=0.002)
    assert found["vos_abs_mv"] == pytest.approx(abs(offset_mv), abs=0.002)
    assert found["bracket_uv"] == pytest.approx(200e3 / 2 ** 16, rel=1e-3)


def test_trials_in_either_order_give_one_offset():
    vd = np.array([-0.1, 0.1, 0.0, -0.05, -0.025, 0.0012, 0.0012 + 5e-6])
    q = np.where(vd > 0.0012 + 1e-6, VDD, 0.0)
    vdd = np.full_like(vd, VDD)
    forward, _ = benches.offset_from_trials(vd, q, vdd)
    backward, _ = benches.offset_from_trials(vd[::-1], q[::-1], vdd)
    assert forward == backward == pytest.approx(0.0012 + 2.5e-6)


def test_bracket_just_past_and_inside_the_resolution():
    vdd = np.full(4, VDD)
    q = np.array([0.0, 0.0, VDD, VDD])
    inside = np.array([-0.1, 0.001, 0.001 + 9.9e-6, 0.1])
    assert benches.offset_from_trials(inside, q, vdd)[0] == pytest.approx(0.001 + 4.95e-6)
    past = np.array([-0.1, 0.001, 0.001 + 10.1e-6, 0.1])
    with pytest.raises(IllrailError, match="10.1 uV wide"):
        benches.offset_from_trials(past, q, vdd)


def test_shallow_search_is_refused(capsys):
    assert post.main(["offset", "--folder", str(OFFSET / "shallow"), "--corner", "tt"]) == 1
    assert "12.2 uV wide" in capsys.readouterr().err


def test_no_crossing_in_range_is_refused(capsys):
    assert post.main(["offset", "--folder", str(OFFSET / "no_crossing"), "--corner", "tt"]) == 1
    assert "holds no crossing" in capsys.readouterr().err


def test_output_falling_with_vd_is_refused():
    vd = np.array([-0.1, 0.0, 0.05, 0.1])
    q = np.array([0.0, VDD, 0.0, VDD])
    with pytest.raises(IllrailError, match="does not rise once"):
        benches.offset_from_trials(vd, q, np.full(4, VDD))


def test_garbled_and_missing_output_are_refused(tmp_path, capsys):
    folder = tmp_path / "run"
    shutil.copytree(OFFSET / "garbled", folder)
    before = listing(folder)
    assert post.main(["offset", "--folder", str(folder), "--corner", "tt"]) == 1
    assert "not numeric" in capsys.readouterr().err
    assert listing(folder) == before
    (folder / "offset.txt").unlink()
    assert post.main(["offset", "--folder", str(folder), "--corner", "tt"]) == 1
    assert "not found" in capsys.readouterr().err


def test_real_search_from_ngspice(capsys):
    found = figures(OFFSET / "ngspice_tt_sample1", capsys)
    assert found["vos_mv"] == pytest.approx(4.625, abs=0.002)
