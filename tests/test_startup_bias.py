# Start-up bias levels

import shutil

import numpy as np
import pytest

from illrail import benches, post
from illrail.errors import IllrailError

from conftest import CASES, run_bench

STEADY = {"bias1": 0.92, "bias2": 1.87, "biasn": 1.12, "biasp": 1.98}
RAMP = 1e-6


def bias_waves(finals=None, ramp=RAMP):
    """Each net rises with the ramp, overshoots and decays with 2 us, and ends at its share of the steady level."""
    finals = finals or {}
    time = np.concatenate([np.linspace(0, ramp, 11), np.linspace(ramp * 1.1, ramp + 20e-6, 50)])
    levels = {}
    for net, level in STEADY.items():
        values = np.where(time <= ramp, level * time / ramp, level * (1 + 0.3 * np.exp(-(time - ramp) / 2e-6)))
        values[-1] = level * finals.get(net, 1.0)
        levels[net] = values
    return time, levels


def write_run(folder, time, levels, steady=STEADY, v_ref=0.06, drop=None):
    """startup.txt and startup_dc.txt as the bench writes them, with the reference settled."""
    names = [f"v_{net}" for net in levels if net != drop]
    header = " ".join(["time", "v_ref", "v_sup", *names])
    rows = [" ".join(f"{value:.10e}" for value in (moment, v_ref * min(1.0, moment / RAMP), 3.3,
                                                  *(levels[net][index] for net in levels if net != drop)))
            for index, moment in enumerate(time)]
    (folder / "startup.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    points = " ".join(f"{steady[net]:.10e}" for net in levels if net != drop)
    (folder / "startup_dc.txt").write_text(f"vdd v_ref ramp_s {' '.join(names)}\n3.3 {v_ref} {RAMP} {points}\n")


def copy_case(name, folder):
    for file in ("startup.txt", "startup_dc.txt"):
        shutil.copy(CASES / name / file, folder / file)


@pytest.mark.parametrize("final, over", [(1.0501, True), (1.0499, False), (0.9499, True), (0.9501, False)])
def test_bias_just_past_and_inside_the_limit(final, over):
    print(f"bias2 ends at {final} times its steady level, the others settled, against 5%")
    time, levels = bias_waves({"bias2": final})
    found = benches.startup_bias_figures(time, levels, STEADY, RAMP)
    net, error = benches.greatest_bias_error(found)
    assert net == "bias2"
    assert error == pytest.approx(100 * abs(final - 1), abs=1e-6)
    assert (error > 5) == over
    assert (found["bias2"][1] is None) == over


@pytest.mark.parametrize("first, second", [("bias1", "biasp"), ("biasp", "bias1")])
def test_bias_greatest_of_unequal_errors(first, second):
    print(f"{first} ends 3% low and {second} 4% high: the greatest is {second}")
    time, levels = bias_waves({first: 0.97, second: 1.04})
    net, error = benches.greatest_bias_error(benches.startup_bias_figures(time, levels, STEADY, RAMP))
    assert net == second
    assert error == pytest.approx(4.0, abs=1e-6)


def test_bias_settling_time_from_the_end_of_the_ramp():
    print("an overshoot of 30% that decays with 2 us falls inside 5% about 2 us ln(6) after the ramp")
    time = np.linspace(0, 21e-6, 21001)
    levels = {net: np.where(time <= RAMP, 0.0, level * (1 + 0.3 * np.exp(-(time - RAMP) / 2e-6)))
              for net, level in STEADY.items()}
    found = benches.startup_bias_figures(time, levels, STEADY, RAMP)
    for net, (error, settle) in found.items():
        assert error < 0.01
        assert settle == pytest.approx(2e-6 * np.log(6), rel=2e-3), net


def test_bias_inputs_refused():
    print("a steady level of zero or below, a value that is not finite, a missing net and a short run")
    time, levels = bias_waves()
    for level in (0.0, -0.5, float("nan")):
        with pytest.raises(IllrailError, match="steady level of biasn .* not a positive voltage"):
            benches.startup_bias_figures(time, levels, {**STEADY, "biasn": level}, RAMP)
    broken = {**levels, "bias1": levels["bias1"].copy()}
    broken["bias1"][-3] = np.inf
    with pytest.raises(IllrailError, match="bias1 waveform .* not finite"):
        benches.startup_bias_figures(time, broken, STEADY, RAMP)
    with pytest.raises(IllrailError, match="name different nets"):
        benches.startup_bias_figures(time, {net: levels[net] for net in ("bias1", "bias2")}, STEADY, RAMP)
    with pytest.raises(IllrailError, match="not ascending"):
        benches.startup_bias_figures(time[::-1], levels, STEADY, RAMP)
    with pytest.raises(IllrailError, match="before the end of the ramp"):
        benches.startup_bias_figures(time[:5], {net: values[:5] for net, values in levels.items()}, STEADY, RAMP)
    with pytest.raises(IllrailError, match="no bias levels"):
        benches.greatest_bias_error({})


def test_post_prints_the_bias_figures(tmp_path, capsys):
    print("the startup post on a written-out run with biasp 4% high and biasn 2% low")
    write_run(tmp_path, *bias_waves({"biasp": 1.04, "biasn": 0.98}))
    assert post.main(["startup", "--folder", str(tmp_path), "--corner", "tt"]) == 0
    captured = capsys.readouterr()
    names = ["i_err_pct", "bias_err_pct", "bias1_err_pct", "bias2_err_pct", "biasn_err_pct", "biasp_err_pct",
             "bias1_settle_us", "bias2_settle_us", "biasn_settle_us", "biasp_settle_us", "bias_settle_us"]
    figures = benches.read_values(captured.out, names)
    assert figures["bias_err_pct"] == pytest.approx(4.0, abs=1e-4)
    assert figures["biasn_err_pct"] == pytest.approx(2.0, abs=1e-4)
    assert figures["bias_settle_us"] == max(figures[f"{net}_settle_us"] for net in STEADY)
    assert "biasp ends at 2.0592 V against 1.9800 V" in captured.err


@pytest.mark.parametrize("name", ["startup.txt", "startup_dc.txt"])
def test_post_refuses_a_missing_bias_column(tmp_path, capsys, name):
    print(f"the startup post with v_biasn missing from {name}")
    time, levels = bias_waves()
    write_run(tmp_path, time, levels)
    dropped = tmp_path / "dropped"
    dropped.mkdir()
    write_run(dropped, time, levels, drop="biasn")
    shutil.copy(dropped / name, tmp_path / name)
    capsys.readouterr()
    assert post.main(["startup", "--folder", str(tmp_path), "--corner", "tt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{name} lacks the columns v_biasn" in captured.err


@pytest.mark.parametrize("level", [0.0, -0.2])
def test_post_refuses_a_steady_level_that_is_not_positive(tmp_path, capsys, level):
    print(f"the startup post with the steady level of bias1 at {level} V")
    write_run(tmp_path, *bias_waves(), steady={**STEADY, "bias1": level})
    capsys.readouterr()
    assert post.main(["startup", "--folder", str(tmp_path), "--corner", "tt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "steady level of bias1" in captured.err


def test_bias_low_fixture_fails_while_the_reference_passes(tmp_path, capsys):
    print("the start-up fixture with Bias2 10% low at the end of the run and the reference settled")
    copy_case("startup_bias_low", tmp_path)
    assert post.main(["startup", "--folder", str(tmp_path), "--corner", "tt"]) == 0
    captured = capsys.readouterr()
    figures = benches.read_values(captured.out, ["i_err_pct", "settle_us", "bias_err_pct", "bias2_err_pct"])
    assert figures["i_err_pct"] < 5
    assert figures["bias_err_pct"] > 5
    assert figures["bias_err_pct"] == figures["bias2_err_pct"] == pytest.approx(10.0, abs=0.01)
    assert "bias2_settle_us" not in captured.out and "bias_settle_us" not in captured.out
    assert "bias2 ends at" in captured.err


def test_stuck_fixture_fails_on_the_bias_levels_too(tmp_path, capsys):
    print("the start-up fixture without its start-up branch leaves the bias nets far from their levels")
    copy_case("startup_stuck", tmp_path)
    assert post.main(["startup", "--folder", str(tmp_path), "--corner", "tt"]) == 0
    figures = benches.read_values(capsys.readouterr().out, ["i_err_pct", "bias_err_pct"])
    assert figures["i_err_pct"] > 99
    assert figures["bias_err_pct"] > 50


def test_startup_bench_writes_the_bias_levels(tmp_path, capsys):
    print("the startup bench at tt on the 1 us ramp, on the committed netlists, through its post")
    run_bench("startup", ("rrin", "rrgm"), tmp_path)
    assert post.main(["startup", "--folder", str(tmp_path), "--corner", "tt"]) == 0
    figures = benches.read_values(capsys.readouterr().out, ["i_err_pct", "bias_err_pct"])
    print(f"i_err_pct {figures['i_err_pct']:.4f}, bias_err_pct {figures['bias_err_pct']:.4f}")
    assert figures["i_err_pct"] < 5 and figures["bias_err_pct"] < 5
