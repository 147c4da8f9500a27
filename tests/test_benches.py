# Testbench figures

import shutil

import numpy as np
import pytest

from illrail import benches, post
from illrail.errors import IllrailError

from conftest import ROOT, run_bench

VCM = np.round(np.arange(0, 3.301, 0.01), 6)


def flat_with(low, high, at_low=1.0, at_high=2.0):
    curve = np.full_like(VCM, (low + high) / 2)
    curve[np.argmin(abs(VCM - at_low))] = low
    curve[np.argmin(abs(VCM - at_high))] = high
    return curve


@pytest.mark.parametrize("low, high, over", [(0.799, 1.201, True), (0.801, 1.199, False)])
def test_variation_just_past_and_inside_the_limit(low, high, over):
    print(f"gm from {low} to {high}: variation {'over' if over else 'under'} 20%")
    figure = benches.variation_pct(VCM, flat_with(low, high))
    assert (figure > 20) == over
    assert figure == pytest.approx(100 * (high - low) / (high + low))


@pytest.mark.parametrize("at_low, at_high", [(0.5, 2.5), (2.5, 0.5)])
def test_variation_in_both_orders(at_low, at_high):
    print(f"least at {at_low} V, greatest at {at_high} V")
    assert benches.variation_pct(VCM, flat_with(8.0, 10.0, at_low, at_high)) == pytest.approx(100 * 2 / 18)


def test_variation_ignores_the_rails_outside_the_window():
    print("a dip at 0.1 V and a peak at 3.2 V lie outside 0.2 to 3.1 V")
    assert benches.variation_pct(VCM, flat_with(1.0, 5.0, 0.1, 3.2)) == pytest.approx(0.0)
    assert benches.variation_pct(VCM, flat_with(1.0, 5.0, 0.2, 3.1)) > 60


@pytest.mark.parametrize("ratio, over", [(1.151, True), (1.149, False), (0.849, True), (0.851, False)])
def test_prediction_error_just_past_and_inside_the_limit(ratio, over):
    print(f"prediction {ratio} times the simulated gm")
    curve = np.full_like(VCM, 9.0)
    figure = benches.prediction_error_pct(VCM, curve, {0.5: 9.0, 1.65: 9.0 * ratio, 2.8: 9.0})
    assert (figure > 15) == over


@pytest.mark.parametrize("order", [(0.5, 2.8), (2.8, 0.5)])
def test_prediction_error_takes_the_worst_point_in_both_orders(order):
    print(f"errors of 5% and 16% listed as {order}")
    errors = {0.5: 1.05, 2.8: 1.16}
    curve = np.full_like(VCM, 9.0)
    predicted = {level: 9.0 * errors[level] for level in order}
    assert benches.prediction_error_pct(VCM, curve, predicted) == pytest.approx(16.0)


def test_missing_and_garbled_output_fail(tmp_path):
    print("testbench output that is missing, garbled or without its columns")
    with pytest.raises(IllrailError, match="not found"):
        benches.read_curve(tmp_path / "rrin_gm.txt")
    (tmp_path / "rrin_gm.txt").write_text("v-sweep vcm_v gm_us\n0 0 9.0\n0.01 0.01 nan\n0.02 0.02 9.1\n")
    with pytest.raises(IllrailError, match="not finite"):
        benches.read_curve(tmp_path / "rrin_gm.txt")
    (tmp_path / "rrin_gm.txt").write_text("v-sweep vcm_v gm_us\n0 0 9.0\n0.01 0.01\n")
    with pytest.raises(IllrailError, match="columns"):
        benches.read_curve(tmp_path / "rrin_gm.txt")
    (tmp_path / "rrin_gm.txt").write_text("v-sweep vcm_v\n0 0\n")
    with pytest.raises(IllrailError, match="lacks the columns gm_us"):
        benches.read_curve(tmp_path / "rrin_gm.txt")


def test_short_sweep_fails():
    print("a sweep that stops at 3.0 V cannot give the variation up to 3.1 V")
    keep = VCM <= 3.0
    with pytest.raises(IllrailError, match="not 0.2 to 3.1 V"):
        benches.variation_pct(VCM[keep], np.full(keep.sum(), 9.0))


def test_post_fails_without_its_run(tmp_path, capsys, monkeypatch):
    print("post-processing a run folder that holds nothing, and no run folder at all")
    assert post.main(["rrin", "--folder", str(tmp_path), "--corner", "tt"]) == 1
    assert "not found" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert post.main(["rrin"]) == 1
    assert "must be given" in capsys.readouterr().err


def test_bench_gm_against_prediction_on_the_schematic(tmp_path):
    print("running the rrin testbench at tt and comparing its gm with the design's prediction")
    run_bench("rrin", ("rrin",), tmp_path)
    vcm, gm = benches.read_curve(tmp_path / "rrin_gm.txt")
    figures = post.rrin(tmp_path, "tt", ROOT / "designs" / "sky130" / "prediction.json")
    print(f"simulated {np.interp(1.65, vcm, gm):.3f} uS at 1.65 V, figures {figures}")
    assert figures["pred_err_pct"] < 15
    assert 6 < np.interp(1.65, vcm, gm) < 12


def slew_curves(positive, negative):
    return np.full_like(VCM, positive), np.full_like(VCM, negative)


@pytest.mark.parametrize("low, high, over", [(0.9499, 1.0501, True), (0.9501, 1.0499, False)])
def test_slew_variation_just_past_and_inside_the_stretch_limit(low, high, over):
    print(f"slewing current from {low} to {high} uA: variation {'over' if over else 'under'} 5%")
    positive, negative = slew_curves(1.0, -1.0)
    positive[np.argmin(abs(VCM - 1.0))] = high
    negative[np.argmin(abs(VCM - 2.0))] = -low
    figure = benches.slew_variation_pct(VCM, positive, negative)
    assert (figure > 5) == over
    assert figure == pytest.approx(100 * (high - low) / (high + low))


@pytest.mark.parametrize("positive, negative", [(1.0, -0.9), (0.9, -1.0)])
def test_slew_variation_takes_both_signs_in_both_orders(positive, negative):
    print(f"slewing currents of {positive} and {negative} uA")
    assert benches.slew_variation_pct(VCM, *slew_curves(positive, negative)) == pytest.approx(100 * 0.1 / 1.9)


def test_slew_with_the_wrong_sign_fails():
    print("a positive vd that gives a negative output current cannot be a slewing current")
    with pytest.raises(IllrailError, match="wrong sign"):
        benches.slew_variation_pct(VCM, *slew_curves(-1.0, -1.0))


@pytest.mark.parametrize("ratio, over", [(1.151, True), (1.149, False), (0.849, True), (0.851, False)])
@pytest.mark.parametrize("side", ["positive", "negative"])
def test_slew_prediction_just_past_and_inside_the_limit(ratio, over, side):
    print(f"predicted slewing current {ratio} times the simulated one on the {side} side")
    positive, negative = slew_curves(1.0, -1.0)
    if side == "positive":
        positive *= 1 / ratio
    else:
        negative *= 1 / ratio
    figure = benches.slew_prediction_error_pct(VCM, positive, negative, {0.5: 1.0, 1.65: 1.0, 2.8: 1.0})
    assert (figure > 15) == over


@pytest.mark.parametrize("expected, simulated, over", [(1.151, 1.0, True), (1.149, 1.0, False), (0.849, 1.0, True),
                                                       (0.851, 1.0, False)])
def test_reference_error_just_past_and_inside_the_limit(expected, simulated, over):
    print(f"predicted reference current {expected} uA against {simulated} uA simulated")
    assert (benches.relative_error_pct(expected, simulated) > 15) == over


def test_reference_output_missing_and_garbled(tmp_path):
    print("reference testbench output that is missing, garbled or short")
    names = ("i_ref_ua", "iq_ua", "r_ref_kohm")
    path = tmp_path / "reference.txt"
    with pytest.raises(IllrailError, match="not found"):
        benches.read_point(path, names)
    path.write_text(" vdd i_ref_ua iq_ua r_ref_kohm\n 3.3 0.49 5.3 120.8\n")
    assert benches.read_point(path, names)["i_ref_ua"] == pytest.approx(0.49)
    path.write_text(" vdd i_ref_ua iq_ua r_ref_kohm\n 3.3 0.49 x 120.8\n")
    with pytest.raises(IllrailError, match="not numeric"):
        benches.read_point(path, names)
    path.write_text(" 3.3 0.49 5.3 120.8\n")
    with pytest.raises(IllrailError, match="not a header and one row"):
        benches.read_point(path, names)
    path.write_text(" vdd i_ref_ua iq_ua\n 3.3 0.49 5.3\n")
    with pytest.raises(IllrailError, match="lacks the columns r_ref_kohm"):
        benches.read_point(path, names)
    path.write_text(" vdd i_ref_ua iq_ua r_ref_kohm\n 3.3 nan 5.3 120.8\n")
    with pytest.raises(IllrailError, match="not finite"):
        benches.read_point(path, names)


@pytest.mark.parametrize("bench, name, text", [
    ("gm", "gm.txt", "v-sweep vcm_v gm_us\n0 0 9.0\n0.01 0.01\n"),
    ("slew", "slew.txt", "v-sweep vcm_v slew_pos_ua\n0 0 1.0\n0.01 0.01 1.0\n0.02 0.02 1.0\n"),
    ("reference", "reference.txt", "vdd i_ref_ua iq_ua r_ref_kohm\n3.3 0.49 5.3\n"),
    ("psrr", "psrr.txt", " frequency i_vd\n100 1e-5\n1000 1e-5\n1e4 1e-5\n"),
    ("startup", "startup_dc.txt", " vdd v_ref\n 3.3 0.06\n"),
])
def test_rrgm_post_fails_on_missing_and_garbled_output(tmp_path, capsys, bench, name, text):
    print(f"post-processing {bench} with its output missing, then garbled")
    assert post.main([bench, "--folder", str(tmp_path), "--corner", "tt"]) == 1
    assert "not found" in capsys.readouterr().err
    (tmp_path / name).write_text(text)
    assert post.main([bench, "--folder", str(tmp_path), "--corner", "tt"]) == 1
    assert f"post {bench}:" in capsys.readouterr().err


def test_printed_values_read_and_refused():
    print("values printed as 'name = number': complete, then missing, garbled, doubled and not finite")
    text = "note = 1\ntt.supply = 4.5e-06\ntt.mcp1.id = -1.2e-07\n"
    values = benches.read_values(text, ["tt.supply", "tt.mcp1.id"])
    assert values == {"tt.supply": 4.5e-06, "tt.mcp1.id": -1.2e-07}
    with pytest.raises(IllrailError, match="missing, the first tt.mcp2.id"):
        benches.read_values(text, ["tt.supply", "tt.mcp2.id"])
    with pytest.raises(IllrailError, match="cannot read"):
        benches.read_values("tt.supply = abc\n", ["tt.supply"])
    with pytest.raises(IllrailError, match="printed twice"):
        benches.read_values("tt.supply = 1\ntt.supply = 2\n", ["tt.supply"])
    with pytest.raises(IllrailError, match="not finite"):
        benches.read_values("tt.supply = nan\n", ["tt.supply"])


def test_state_margins_take_magnitudes():
    print("the review script's margins: Vds less Vdsat of p and n devices by magnitude, currents in nA")
    import importlib.util

    spec = importlib.util.spec_from_file_location("rrgm_states", ROOT / "benches" / "review" / "rrgm_states.py")
    states = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(states)
    values = {}
    for state in states.STATES:
        values[f"{state}.supply"] = 5e-6
        for name, kind in states.DEVICES.items():
            sign = -1 if kind == "pfet" else 1
            values[f"{state}.{name}.id"] = sign * 2e-7
            values[f"{state}.{name}.vds"] = sign * 0.5
            values[f"{state}.{name}.vdsat"] = sign * 0.1
        for node in states.NODES:
            values[f"{state}.{node}"] = 1.25
    rows = states.margins(values)
    assert rows["middle"]["mcp1_na"] == pytest.approx(200.0)
    assert rows["middle"]["mcp1_mv"] == pytest.approx(400.0)
    assert rows["middle"]["mcn1_mv"] == pytest.approx(400.0)
    assert rows["middle"]["supply_ua"] == pytest.approx(5.0)
    assert rows["middle"]["msp1_ua"] == pytest.approx(0.2) and rows["middle"]["md_v"] == pytest.approx(1.25)


def psrr_sweep(db_at_10k, db_at_100k=80.0):
    frequency = np.logspace(2, 6, 81)
    per_vd = np.full_like(frequency, 9e-6)
    slope = (db_at_100k - db_at_10k) / 1.0
    per_vdd = 9e-6 / 10 ** ((db_at_10k + slope * (np.log10(frequency) - 4)) / 20)
    return frequency, per_vd, per_vdd


@pytest.mark.parametrize("value, under", [(49.99, True), (50.01, False)])
def test_psrr_just_past_and_inside_the_limit(value, under):
    print(f"PSRR of {value} dB at 10 kHz against the limit of 50 dB")
    figure = benches.psrr_db(*psrr_sweep(value), 1e4)
    assert figure == pytest.approx(value, abs=1e-6)
    assert (figure < 50) == under


@pytest.mark.parametrize("value, under", [(59.99, True), (60.01, False)])
def test_psrr_100k_just_past_and_inside_the_stretch(value, under):
    print(f"PSRR of {value} dB at 100 kHz against the stretch of 60 dB, read between sweep points")
    frequency, per_vd, per_vdd = psrr_sweep(70.0, value)
    keep = np.abs(frequency - 1e5) > 1.0
    figure = benches.psrr_db(frequency[keep], per_vd[keep], per_vdd[keep], 1e5)
    assert figure == pytest.approx(value, abs=1e-6)
    assert (figure < 60) == under


def test_psrr_sense():
    print("a larger output current per volt on vdd gives a smaller PSRR")
    frequency = np.logspace(2, 6, 81)
    quiet = benches.psrr_db(frequency, np.full_like(frequency, 1e-5), np.full_like(frequency, 1e-9), 1e4)
    loud = benches.psrr_db(frequency, np.full_like(frequency, 1e-5), np.full_like(frequency, 1e-7), 1e4)
    assert quiet == pytest.approx(80.0) and loud == pytest.approx(40.0)


@pytest.mark.parametrize("order", [(0.5, 1.65, 2.8), (2.8, 1.65, 0.5), (1.65, 0.5, 2.8)])
def test_worst_psrr_in_every_order(order):
    print(f"PSRR of 80, 52 and 90 dB listed in the order {order}")
    values = {0.5: 80.0, 1.65: 52.0, 2.8: 90.0}
    assert benches.worst_psrr({level: values[level] for level in order}) == (1.65, 52.0)
    with pytest.raises(IllrailError, match="no PSRR"):
        benches.worst_psrr({})


def test_psrr_sweep_refused():
    print("a sweep that is descending, too short or holds a zero magnitude")
    frequency, per_vd, per_vdd = psrr_sweep(60.0)
    with pytest.raises(IllrailError, match="not ascending"):
        benches.psrr_db(frequency[::-1], per_vd[::-1], per_vdd[::-1], 1e4)
    with pytest.raises(IllrailError, match="not 100000 Hz"):
        benches.psrr_db(frequency[:40], per_vd[:40], per_vdd[:40], 1e5)
    per_vdd[10] = 0.0
    with pytest.raises(IllrailError, match="zero or negative"):
        benches.psrr_db(frequency, per_vd, per_vdd, 1e4)


def test_psrr_post_reads_its_output(tmp_path, capsys):
    print("the psrr post on a written-out sweep of 55 dB at 10 kHz and 65 dB at 100 kHz")
    frequency, per_vd, per_vdd = psrr_sweep(55.0, 65.0)
    rows = "\n".join(f"{f:.10e} {a:.10e} {b:.10e}" for f, a, b in zip(frequency, per_vd, per_vdd))
    (tmp_path / "psrr.txt").write_text(f" frequency i_vd i_vdd\n{rows}\n")
    assert post.main(["psrr", "--folder", str(tmp_path), "--corner", "tt"]) == 0
    printed = capsys.readouterr().out
    assert "psrr_10k_db = 55.0000" in printed and "psrr_100k_db = 65.0000" in printed


def ramp_wave(final, ramp=1e-6, steady=0.06):
    time = np.concatenate([np.linspace(0, ramp, 11), np.linspace(ramp * 1.1, ramp + 20e-6, 50)])
    values = np.where(time <= ramp, steady * 2 * time / ramp, steady * (1 + (2 - 1) * np.exp(-(time - ramp) / 2e-6)))
    values[-1] = steady * final
    return time, values


@pytest.mark.parametrize("final, over", [(1.0501, True), (1.0499, False), (0.9499, True), (0.9501, False)])
def test_startup_just_past_and_inside_the_limit(final, over):
    print(f"the reference ends at {final} times its steady value, against 5%")
    error, settle = benches.startup_figures(*ramp_wave(final), 0.06, 1e-6)
    assert error == pytest.approx(100 * abs(final - 1), abs=1e-6)
    assert (error > 5) == over
    assert (settle is None) == over


def test_startup_settling_time_from_the_end_of_the_ramp():
    print("an overshoot that decays with 2 us falls inside 5% about 2 us ln(20) after the ramp")
    time = np.linspace(0, 41e-6, 41001)
    ramp = 1e-6
    values = np.where(time <= ramp, 0.0, 0.06 * (1 + np.exp(-(time - ramp) / 2e-6)))
    error, settle = benches.startup_figures(time, values, 0.06, ramp)
    assert error < 1e-3
    assert settle == pytest.approx(2e-6 * np.log(20), rel=2e-3)


def test_startup_stuck_waveform_reads_as_a_failure(tmp_path, capsys):
    print("the start-up fixture without its start-up branch stays at zero current")
    for name in ("startup.txt", "startup_dc.txt"):
        shutil.copy(ROOT / "tests" / "cases" / "startup_stuck" / name, tmp_path / name)
    assert post.main(["startup", "--folder", str(tmp_path), "--corner", "tt"]) == 0
    captured = capsys.readouterr()
    figures = benches.read_values(captured.out, ["i_err_pct"])
    assert figures["i_err_pct"] > 99
    assert "settle_us" not in captured.out
    assert "away from its steady value" in captured.err


def test_startup_inputs_refused():
    print("a stopped reference at VDD, time out of order and a run that ends inside the ramp")
    time, values = ramp_wave(1.0)
    with pytest.raises(IllrailError, match="not running"):
        benches.startup_figures(time, values, 0.0, 1e-6)
    with pytest.raises(IllrailError, match="not ascending"):
        benches.startup_figures(time[::-1], values, 0.06, 1e-6)
    with pytest.raises(IllrailError, match="before the end of the ramp"):
        benches.startup_figures(time[:5], values[:5], 0.06, 1e-6)


def test_post_without_prediction_prints_only_the_variation(tmp_path, capsys, monkeypatch):
    print("the gm post at a corner that the tool does not predict, with and without the flag")
    rows = "\n".join(f"{v:.2f} {v:.2f} 9.0" for v in VCM)
    (tmp_path / "gm.txt").write_text(f"v-sweep vcm_v gm_us\n{rows}\n")
    monkeypatch.chdir(ROOT)
    assert post.main(["gm", "--folder", str(tmp_path), "--corner", "sf_cold"]) == 1
    assert "no rrgm prediction" in capsys.readouterr().err
    assert post.main(["gm", "--folder", str(tmp_path), "--corner", "sf_cold", "--without-prediction"]) == 0
    printed = capsys.readouterr().out
    assert "var_pct = 0.0000" in printed and "pred_err_pct" not in printed
