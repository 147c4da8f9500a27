# Bias-net kicks of the recovery bench

import shutil

import numpy as np
import pytest

from illrail import benches, post
from illrail.errors import IllrailError

from conftest import listing
from test_rrcomp_benches import RRCOMP, TABLES, figures_of, fixtures, recovery_project

NETS = ("bias1", "bias2", "biasn", "biasp")
STEPS = (2e-6, 4e-6, 6e-6)


def kick_data(kicks, levels=("0p5", "1p65", "2p8"), nets=NETS):
    """A waveform with the given kicks in mV, keyed by (net, level), and every other net still."""
    make = fixtures()
    time = make.time_points(make.END)
    data = {"time": time, "vd": make.input_wave(time)}
    for suffix in levels:
        for net in nets:
            data[f"{net}_{suffix}"] = make.kick_wave(time, 1.0, kicks.get((net, suffix), (0, 0, 0)))
    return data


def worst(data, levels=("0p5", "1p65", "2p8"), nets=NETS):
    return benches.greatest_kicks(benches.bias_kicks(data, levels, nets), nets)


def run_recovery(tmp_path, monkeypatch, text=None):
    run = recovery_project(tmp_path)
    if text is None:
        shutil.copy(RRCOMP / "mixed" / "recovery.txt", run)
    else:
        (run / "recovery.txt").write_text(text)
    monkeypatch.chdir(tmp_path)
    return run


def test_kicks_on_the_mixed_fixture(tmp_path, capsys, monkeypatch):
    print("recovery post on the mixed fixture, whose kicks are 30, -12, -8 and +20 mV at their worst")
    run = run_recovery(tmp_path, monkeypatch)
    names = [f"kick_{net}_mv" for net in NETS]
    figures, errors = figures_of(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)],
                                 capsys, names)
    assert [figures[name] for name in names] == pytest.approx([30.0, 12.0, 8.0, 20.0], abs=1e-3)
    assert "kick of biasp at Vcm 2.8 V: -15.0 mV 1 ns after +0.4 to -0.04 V" in errors

    # the level and step of each worst kick
    time, vd = benches.read_curve(RRCOMP / "mixed" / "recovery.txt", ("time", "vd"))
    columns = [f"{net}_{suffix}" for suffix in post.RECOVERY_LEVELS for net in NETS]
    data = dict(zip(columns, benches.read_curve(RRCOMP / "mixed" / "recovery.txt", columns)), time=time, vd=vd)
    found = worst(data)
    assert [(found[net]["suffix"], found[net]["step"]) for net in NETS] == [
        ("1p65", pytest.approx(2e-6)), ("2p8", pytest.approx(6e-6)), ("0p5", pytest.approx(4e-6)),
        ("1p65", pytest.approx(6e-6))]
    assert [round(found[net]["kick"] * 1e3, 6) for net in NETS] == [30.0, -12.0, -8.0, 20.0]


@pytest.mark.parametrize("sizes", [(10, 30), (30, 10)])
def test_each_net_keeps_its_own_kick_whichever_is_larger(sizes):
    print(f"bias1 kicked by {sizes[0]} mV and biasp by {sizes[1]} mV at the first step")
    data = kick_data({("bias1", "1p65"): (sizes[0], 0, 0), ("biasp", "1p65"): (sizes[1], 0, 0)})
    found = worst(data)
    assert found["bias1"]["kick"] == pytest.approx(sizes[0] * 1e-3)
    assert found["biasp"]["kick"] == pytest.approx(sizes[1] * 1e-3)
    assert found["bias2"]["kick"] == 0.0 and found["biasn"]["kick"] == 0.0


@pytest.mark.parametrize("levels", [("0p5", "1p65", "2p8"), ("2p8", "1p65", "0p5")])
@pytest.mark.parametrize("sizes", [(25, 15), (15, 25)])
def test_worst_level_in_both_orders(levels, sizes):
    print(f"bias2 kicked by {sizes[0]} mV at Vcm 1.65 V and {sizes[1]} mV at 2.8 V, levels listed as {levels}")
    data = kick_data({("bias2", "1p65"): (sizes[0], 0, 0), ("bias2", "2p8"): (sizes[1], 0, 0)})
    found = worst(data, levels)["bias2"]
    assert found["suffix"] == ("1p65" if sizes[0] > sizes[1] else "2p8")
    assert found["kick"] == pytest.approx(max(sizes) * 1e-3)


@pytest.mark.parametrize("sizes, step", [((5, 0, 18), 6e-6), ((18, 0, 5), 2e-6), ((0, 18, 5), 4e-6)])
def test_worst_step(sizes, step):
    print(f"biasn kicked by {sizes} mV at the three steps, the worst at {step * 1e6:g} us")
    found = worst(kick_data({("biasn", "0p5"): sizes}))["biasn"]
    assert found["step"] == pytest.approx(step)
    assert found["kick"] == pytest.approx(18e-3)
    assert found["after_s"] == pytest.approx(1e-9)


@pytest.mark.parametrize("sizes, signed", [((-20, 15, 0), -20), ((20, -15, 0), 20), ((15, -20, 0), -20)])
def test_kick_of_either_sign(tmp_path, capsys, monkeypatch, sizes, signed):
    print(f"bias1 kicked by {sizes} mV: the figure is {abs(signed)} mV, the entry {signed} mV")
    data = kick_data({("bias1", "0p5"): sizes})
    assert worst(data)["bias1"]["kick"] == pytest.approx(signed * 1e-3)

    # put the waveform through the post in place of the fixture's bias1, still at the other levels
    lines = (RRCOMP / "mixed" / "recovery.txt").read_text().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    for suffix in ("0p5", "1p65", "2p8"):
        column = header.index(f"bias1_{suffix}")
        for row, value in zip(rows, data[f"bias1_{suffix}"]):
            row[column] = f"{value + 0.8:.7g}"
    run = run_recovery(tmp_path, monkeypatch, "\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    figures, _ = figures_of(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)],
                            capsys, ["kick_bias1_mv"])
    assert figures["kick_bias1_mv"] == pytest.approx(abs(signed), abs=1e-3)


def test_level_before_each_step_is_the_reference():
    print("biasp moves up 40 mV for good at the first step, then kicks 5 mV at the second")
    data = kick_data({("biasp", "2p8"): (0, 5, 0)})
    data["biasp_2p8"] = data["biasp_2p8"] + np.where(data["time"] > STEPS[0], 40e-3, 0.0)
    found = benches.bias_kicks(data, ("2p8",), ("biasp",))
    assert [round(entry["kick"] * 1e3, 6) for entry in found] == [40.0, 5.0, 0.0]


def test_missing_bias_column_fails(tmp_path, capsys, monkeypatch):
    print("recovery output without biasp_2p8")
    lines = (RRCOMP / "mixed" / "recovery.txt").read_text().splitlines()
    column = lines[0].split().index("biasp_2p8")
    kept = [" ".join(word for number, word in enumerate(line.split()) if number != column) for line in lines]
    run = run_recovery(tmp_path, monkeypatch, "\n".join(kept) + "\n")
    before = {path: (run / path).read_text() for path in listing(run)}
    assert post.main(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)]) == 1
    captured = capsys.readouterr()
    assert "lacks the columns biasp_2p8" in captured.err and "kick_" not in captured.out
    assert {path: (run / path).read_text() for path in listing(run)} == before

    # the figure itself refuses the same gap
    data = kick_data({})
    del data["biasp_2p8"]
    with pytest.raises(IllrailError, match="lacks the columns biasp_2p8"):
        benches.bias_kicks(data, ("0p5", "1p65", "2p8"), NETS)


def test_kick_needs_a_step_and_finite_values():
    print("a run whose vd never steps, and one with a value that is not finite")
    data = kick_data({})
    data["vd"] = np.full_like(data["time"], 0.4)
    with pytest.raises(IllrailError, match="never steps"):
        benches.bias_kicks(data, ("0p5",), NETS)
    data = kick_data({})
    data["bias2_1p65"][100] = np.nan
    with pytest.raises(IllrailError, match="not finite"):
        benches.bias_kicks(data, ("0p5", "1p65"), NETS)
    with pytest.raises(IllrailError, match="no kick of biasp"):
        benches.greatest_kicks([], ("biasp",))
