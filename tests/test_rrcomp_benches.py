# Comparator testbench figures

import importlib.util
import json
import math
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from illrail import benches, post
from illrail.errors import IllrailError
from illrail.tables import Table

from conftest import CASES, listing

RRCOMP = CASES / "rrcomp"
TABLES = CASES / "tables"
VDD = 3.3


def fixtures():
    spec = importlib.util.spec_from_file_location("rrcomp_fixtures", RRCOMP / "make_fixtures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures_of(argv, capsys, names):
    assert post.main(argv) == 0
    captured = capsys.readouterr()
    return benches.read_values(captured.out, names), captured.err


def write_decision(folder, corners):
    make = fixtures()
    time = make.time_points(make.END)
    columns = {"time": time, "q": make.output_wave(time, corners), "vd": make.input_wave(time),
               "vdd": np.full_like(time, VDD)}
    make.write(folder / "decision.txt", columns)
    return benches.reversals(time, columns["q"], columns["vd"], columns["vdd"])


def table_vdsat(polarity, vgs, bias, length=1.0):
    table = Table.load(TABLES, polarity, "tt")
    return float(table.curve("vdsat", length, bias)[int(round(vgs / 0.01))])


DECISIONS = [("clean", 1.0, 80.0, 120.0), ("ringing", 0.0, 140.0, 120.0), ("slow", 0.0, 80.0, 836.8421)]


@pytest.mark.parametrize("case, correct, fall, rise", DECISIONS)
def test_decision_figures_on_the_fixtures(capsys, case, correct, fall, rise):
    print(f"decision post on the {case} fixture: correct {correct:g}, delays {fall} and {rise} ns")
    for extra in ([], ["--without-prediction"]):
        figures, _ = figures_of(["decision", "--folder", str(RRCOMP / case), "--corner", "tt"] + extra, capsys,
                                ["correct", "delay_fall_ns", "delay_rise_ns"])
        assert figures["correct"] == correct
        assert figures["delay_fall_ns"] == pytest.approx(fall, abs=1e-3)
        assert figures["delay_rise_ns"] == pytest.approx(rise, abs=1e-3)


def test_ringing_decision_counts_every_crossing():
    print("the ringing fixture crosses VDD/2 three times after the first reversal")
    time, q, vd, vdd = benches.read_curve(RRCOMP / "ringing" / "decision.txt", ("time", "q", "vd", "vdd"))
    first = benches.reversals(time, q, vd, vdd)[0]
    assert first["count"] == 3 and not first["correct"] and not first["rising"]
    assert first["last"] == pytest.approx(2.001e-6 + 140e-9, abs=1e-12)


def test_input_steps_and_crossings():
    print("the fixture's input steps, and crossings of a wave that touches its level without crossing")
    time, vd = benches.read_curve(RRCOMP / "clean" / "decision.txt", ("time", "vd"))
    found = benches.held_transitions(time, vd)
    assert [(round(end * 1e9, 3), before, after) for _, end, before, after in found] == [
        (2001.0, 0.4, -0.04), (4001.0, -0.04, -0.4), (6001.0, -0.4, 0.04)]
    assert benches.crossings([0, 1, 2, 3, 4], [0, 1, 0, 2, 0], 1.0) == [2.5, 3.5]
    with pytest.raises(IllrailError, match="not ascending"):
        benches.held_transitions(time[::-1], vd[::-1])


def test_cut_short_run_fails(capsys):
    print("a decision run that ends 0.5 us after the reversal")
    assert post.main(["decision", "--folder", str(RRCOMP / "cut_short"), "--corner", "tt"]) == 1
    assert "cut short" in capsys.readouterr().err


def test_stuck_output_gives_the_window_as_delay():
    print("an output that never moves reads as a wrong decision with the whole window as its delay")
    make = fixtures()
    time = make.time_points(make.END)
    found = benches.reversals(time, np.full_like(time, VDD), make.input_wave(time), VDD)
    assert [entry["count"] for entry in found] == [0, 0]
    assert not any(entry["correct"] for entry in found)
    assert found[0]["delay"] == pytest.approx(4e-6 - 2.001e-6)
    assert found[1]["delay"] == pytest.approx(8e-6 - 6.001e-6)


ESTIMATES = {level: {"total_ns": total} for level, total in (("0.5", 31.0), ("1.65", 33.0), ("2.8", 36.0))}


def recovery_project(tmp_path, estimates=True):
    design = {"rrgm": {"fold_floor": 0.45, "corners": {"tt": {"unit_ua": 0.5}},
                       "devices": {"cascode_p": {"w": 6.85, "l": 1.0, "series": 1},
                                   "cascode_n": {"w": 5.33, "l": 1.0, "series": 1}}}}
    if estimates:
        design["rrcomp"] = {"corners": {"tt": {"recovery_estimate": ESTIMATES}}}
    (tmp_path / "designs" / "sky130").mkdir(parents=True)
    (tmp_path / "designs" / "sky130" / "rrcomp.json").write_text(json.dumps(design))
    (tmp_path / "run").mkdir()
    return tmp_path / "run"


def test_recovery_figures_on_the_mixed_fixture(tmp_path, capsys, monkeypatch):
    print("recovery post with a clean decision at 0.5 V, a ringing one at 1.65 V and a slow one at 2.8 V")
    run = recovery_project(tmp_path)
    shutil.copy(RRCOMP / "mixed" / "recovery.txt", run)
    monkeypatch.chdir(tmp_path)
    names = ["delay_vcm0p5_ns", "delay_vcm1p65_ns", "delay_vcm2p8_ns", "spread_pct", "min_headroom_mv"]
    figures, errors = figures_of(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)],
                                 capsys, names)
    assert figures["delay_vcm0p5_ns"] == pytest.approx(110.0, abs=1e-3)
    assert figures["delay_vcm1p65_ns"] == pytest.approx(140.0, abs=1e-3)
    assert figures["delay_vcm2p8_ns"] == pytest.approx(836.8421, abs=1e-3)
    assert figures["spread_pct"] == pytest.approx(100 * (836.8421 - 110.0) / 110.0, abs=1e-3)

    # MCN2 at 1.65 V, with x down at 1.35 V against fn2 at 0.5 V
    expected = 1.35 - 0.5 - table_vdsat("n", 1.0, 0.5)
    assert figures["min_headroom_mv"] == pytest.approx(1e3 * expected, abs=0.01)
    assert "vcm1p65" in errors and "vcm2p8" in errors and "vcm0p5" not in errors


def test_recovery_prints_the_estimate_beside_each_delay(tmp_path, capsys, monkeypatch):
    print("recovery post with the tool's estimate at each level")
    run = recovery_project(tmp_path)
    shutil.copy(RRCOMP / "mixed" / "recovery.txt", run)
    monkeypatch.chdir(tmp_path)
    names = ["estimate_vcm0p5_ns", "estimate_vcm1p65_ns", "estimate_vcm2p8_ns"]
    figures, _ = figures_of(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)], capsys, names)
    assert [figures[name] for name in names] == [31.0, 33.0, 36.0]


def test_recovery_without_an_estimate_fails_unless_told(tmp_path, capsys, monkeypatch):
    print("recovery post on a design file without the estimate")
    run = recovery_project(tmp_path, estimates=False)
    shutil.copy(RRCOMP / "mixed" / "recovery.txt", run)
    monkeypatch.chdir(tmp_path)
    assert post.main(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)]) == 1
    assert "no recovery estimate at tt" in capsys.readouterr().err
    assert post.main(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES),
                      "--without-prediction"]) == 0


def test_recovery_cut_short_fails(tmp_path, capsys, monkeypatch):
    print("recovery output that ends at 2.5 us, inside the first decision window")
    run = recovery_project(tmp_path)
    lines = (RRCOMP / "mixed" / "recovery.txt").read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= 2.5e-6]
    (run / "recovery.txt").write_text("\n".join(kept) + "\n")
    monkeypatch.chdir(tmp_path)
    assert post.main(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)]) == 1
    assert "cut short" in capsys.readouterr().err


@pytest.mark.parametrize("delay, over", [(150.5, True), (149.5, False)])
def test_delay_just_past_and_inside_150_ns(tmp_path, capsys, delay, over):
    print(f"a falling decision {delay} ns after the reversal, against 150 ns")
    write_decision(tmp_path, fixtures().clean(delay, 100))
    figures, _ = figures_of(["decision", "--folder", str(tmp_path), "--corner", "tt"], capsys, ["delay_fall_ns"])
    assert figures["delay_fall_ns"] == pytest.approx(delay, abs=1e-3)
    assert (figures["delay_fall_ns"] > 150) == over


@pytest.mark.parametrize("fall, rise", [(130, 90), (90, 130)])
def test_slower_direction_in_both_orders(tmp_path, fall, rise):
    print(f"falling delay {fall} ns and rising {rise} ns: the slower is 130 ns")
    found = write_decision(tmp_path, fixtures().clean(fall, rise))
    assert benches.slower(found) == pytest.approx(130e-9, abs=1e-12)
    assert benches.slower(found[::-1]) == pytest.approx(130e-9, abs=1e-12)
    with pytest.raises(IllrailError, match="no reversals"):
        benches.slower([])


@pytest.mark.parametrize("delays", [{0.5: 100e-9, 2.8: 130e-9}, {2.8: 130e-9, 0.5: 100e-9}, [130e-9, 100e-9]])
def test_spread_in_both_orders(delays):
    print(f"spread of the delays {delays}")
    assert benches.spread_pct(delays) == pytest.approx(30.0)


def test_spread_refuses_a_zero_delay():
    print("a delay of zero leaves the spread undefined")
    with pytest.raises(IllrailError, match="undefined"):
        benches.spread_pct([0.0, 100e-9])


def two_pole(p2, a0=1000.0, p1=1e3):
    frequency = np.logspace(1, 9, 801)
    return frequency, a0 / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))


def analytic_margin(p2, a0=1000.0, p1=1e3):
    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2)), unity


def test_phase_margin_of_a_two_pole_loop():
    print("phase margin of A0 = 1000, poles at 1 kHz and 2 MHz, against the analytic value")
    expected, unity = analytic_margin(2e6)
    margin, at = benches.phase_margin_deg(*two_pole(2e6))
    print(f"expected {expected:.3f} degrees at {unity:.4g} Hz, read {margin:.3f} at {at:.4g} Hz")
    assert margin == pytest.approx(expected, abs=0.5)
    assert at == pytest.approx(unity, rel=1e-3)


@pytest.mark.parametrize("target, over", [(45.1, True), (44.9, False)])
def test_phase_margin_just_past_and_inside_45_degrees(target, over):
    print(f"a two-pole loop with a margin of {target} degrees, against 45")
    p2 = brentq(lambda pole: analytic_margin(pole)[0] - target, 1e5, 1e8)
    margin, _ = benches.phase_margin_deg(*two_pole(p2))
    assert margin == pytest.approx(target, abs=0.5)
    assert (margin > 45) == over


def test_phase_margin_refusals():
    print("a loop that starts below one, one that never falls below one, and a descending sweep")
    frequency, loop = two_pole(2e6)
    with pytest.raises(IllrailError, match="not above one"):
        benches.phase_margin_deg(frequency, loop / 2000)
    with pytest.raises(IllrailError, match="stays above one"):
        benches.phase_margin_deg(frequency[:300], loop[:300])
    with pytest.raises(IllrailError, match="not ascending"):
        benches.phase_margin_deg(frequency[::-1], loop[::-1])


def test_return_ratio():
    print("double injection: a huge Ti gives Tv, and Tv = 2 + j with Ti = 3 - j gives (6 + j) / 7")
    tv = np.array([100 * np.exp(-1j * 0.3), 2.5 - 4j])
    assert benches.return_ratio(tv, np.full(2, 1e12 + 0j)) == pytest.approx(tv, rel=1e-9)
    assert benches.return_ratio(np.array([2 + 1j]), np.array([3 - 1j]))[0] == pytest.approx((6 + 1j) / 7)
    with pytest.raises(IllrailError, match="differ in shape"):
        benches.return_ratio(tv, tv[:1])


def test_trip_point_of_a_tanh_inverter():
    print("an inverter curve that falls through VDD/2 at 1.437 V, then one that crosses twice")
    x = np.round(np.arange(0, 3.301, 0.01), 6)
    y = VDD / 2 * (1 - np.tanh((x - 1.437) / 0.05))
    assert benches.trip_point(x, y, VDD) == pytest.approx(1.437, abs=1e-4)
    y[x > 2.5] = VDD
    with pytest.raises(IllrailError, match="2 times"):
        benches.trip_point(x, y, VDD)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_vdsat_on_and_between_table_points(polarity):
    print(f"{polarity}-channel Vdsat at 1.0 V gate and 0.5 V body, and halfway to 1.0 V body")
    table = Table.load(TABLES, polarity, "tt")
    on_point = table_vdsat(polarity, 1.0, 0.5)
    assert float(benches.vdsat_at_vgs(table, 1.0, 1.0, 0.5)) == on_point
    halfway = benches.vdsat_at_vgs(table, np.full(5000, 1.0), 1.0, np.full(5000, 0.75))
    assert halfway == pytest.approx(np.full(5000, (on_point + table_vdsat(polarity, 1.0, 1.0)) / 2))
    assert float(benches.vdsat_at_vgs(table, 1.0, 4.3, 0.0)) == table_vdsat(polarity, 1.0, 0.0, length=4.0)


def test_cascode_headroom_on_a_small_waveform():
    print("five points of rrgm nodes where md rises to 2.5 V, leaving MCP1 0.3 V less its Vdsat")
    tables = (Table.load(TABLES, "n", "tt"), Table.load(TABLES, "p", "tt"))
    design = {"rrgm": {"devices": {"cascode_p": {"l": 1.0, "series": 1}, "cascode_n": {"l": 1.0, "series": 1}}}}
    ones = np.ones(5)
    data = {"time": np.arange(5) * 1e-9, "vdd": 3.3 * ones, "fp1_S": 2.8 * ones, "fp2_S": 2.8 * ones,
            "md_S": np.array([1.65, 1.65, 2.0, 2.5, 1.65]), "x_S": 1.65 * ones, "fn1_S": 0.5 * ones,
            "fn2_S": 0.5 * ones, "bias1_S": 1.8 * ones, "bias2_S": 1.5 * ones}
    headroom, device, time = benches.cascode_headroom(data, "S", tables, design)
    assert headroom == pytest.approx(0.3 - table_vdsat("p", 1.0, 0.5))
    assert device == "MCP1" and time == pytest.approx(3e-9)
    del data["bias2_S"]
    with pytest.raises(IllrailError, match="lacks the columns bias2_S"):
        benches.cascode_headroom(data, "S", tables, design)


INVERTER_DESIGN = {"rrcomp": {"devices": {"MD1": {"l": 1.0, "series": 1}, "MD2": {"l": 4.0, "series": 1},
                                          "MD7": {"l": 20.0, "series": 1}}}}
INVERTER_STATES = {"pos400": {"vd": 0.4, "x": 1.5, "y": 0.9, "ps": 2.8, "ns": 0.6, "vdd": 3.3, "biasn": 1.0},
                   "pos40": {"vd": 0.04, "x": 1.5, "y": 0.8, "ps": 2.8, "ns": 0.5, "vdd": 3.3, "biasn": 1.0},
                   "neg40": {"vd": -0.04, "x": 1.8, "y": 2.6, "ps": 2.8, "ns": 0.3, "vdd": 3.3, "biasn": 1.0},
                   "neg400": {"vd": -0.4, "x": 1.8, "y": 2.5, "ps": 2.8, "ns": 0.3, "vdd": 3.3, "biasn": 1.0}}


@pytest.mark.parametrize("order", [list(INVERTER_STATES), list(INVERTER_STATES)[::-1]])
def test_inverter_margins_in_both_orders(order):
    print(f"starved-inverter margins with the states listed as {order}")
    tables = (Table.load(TABLES, "n", "tt"), Table.load(TABLES, "p", "tt"))
    states = {name: INVERTER_STATES[name] for name in order}
    margins = benches.inverter_margins(states, tables, INVERTER_DESIGN)
    assert margins["md1_margin_mv"] == pytest.approx(1e3 * (0.3 - table_vdsat("n", 1.0, 0.5)))
    assert margins["md2_margin_mv"] == pytest.approx(1e3 * (0.2 - table_vdsat("p", 1.0, 0.5, length=4.0)))


def test_inverter_margins_need_both_sides():
    print("states with only a positive vd leave MD2's margin unread")
    tables = (Table.load(TABLES, "n", "tt"), Table.load(TABLES, "p", "tt"))
    states = {name: state for name, state in INVERTER_STATES.items() if state["vd"] > 0}
    with pytest.raises(IllrailError, match="no state with a negative vd"):
        benches.inverter_margins(states, tables, INVERTER_DESIGN)


def write_trip(folder, states=INVERTER_STATES):
    x = np.round(np.arange(0, 3.301, 0.01), 6)
    y = VDD / 2 * (1 - np.tanh((x - 1.6) / 0.05))
    rows = "\n".join(f"{value:.6g} {value:.6g} {level:.6g} 3.3" for value, level in zip(x, y))
    (folder / "trip.txt").write_text(f"v-sweep x y vdd\n{rows}\n")
    for name, state in states.items():
        values = " ".join(f"{state[key]:g}" for key in ("vd", "x", "y", "ps", "ns", "vdd", "biasn"))
        (folder / f"trip_{name}.txt").write_text(f"vd x y ps ns vdd biasn\n{values}\n")


def test_trip_post_figures(tmp_path, capsys, monkeypatch):
    print("trip post on a sweep through 1.6 V and four clamp states")
    run = tmp_path / "run"
    run.mkdir()
    write_trip(run)
    (tmp_path / "designs" / "sky130").mkdir(parents=True)
    (tmp_path / "designs" / "sky130" / "rrcomp.json").write_text(json.dumps(INVERTER_DESIGN))
    monkeypatch.chdir(tmp_path)
    names = ["trip_v", "md1_margin_mv", "md2_margin_mv", "md7_margin_mv", "y_low_v", "y_high_v", "x_travel_mv"]
    figures, _ = figures_of(["trip", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES),
                             "--without-prediction"], capsys, names)
    assert figures["trip_v"] == pytest.approx(1.6, abs=1e-4)
    assert figures["y_low_v"] == pytest.approx(0.8) and figures["y_high_v"] == pytest.approx(2.6)
    assert figures["x_travel_mv"] == pytest.approx(-300.0)
    assert figures["md1_margin_mv"] == pytest.approx(1e3 * (0.3 - table_vdsat("n", 1.0, 0.5)), abs=1e-3)

    # MD7 at its gate of 1 V with no body bias, least ns of the two states with vd > 0
    assert figures["md7_margin_mv"] == pytest.approx(1e3 * (0.5 - table_vdsat("n", 1.0, 0.0, 20.0)), abs=1e-3)


@pytest.mark.parametrize("bench, name, text, message", [
    ("decision", "decision.txt", None, "not found"),
    ("decision", "decision.txt", "time q vd vdd\n0 3.3 0.4 3.3\n1e-9 3.3 x 3.3\n2e-9 3.3 0.4 3.3\n", "not numeric"),
    ("decision", "decision.txt", "time q vdd\n0 3.3 3.3\n1e-9 3.3 3.3\n2e-9 3.3 3.3\n", "lacks the columns vd"),
    ("recovery", "recovery.txt", None, "not found"),
    ("recovery", "recovery.txt", "time vd vdd q_0p5\n0 0.4 3.3 3.3\n1e-9 0.4 3.3 3.3\n2e-9 0.4 3.3 3.3\n",
     "lacks the columns q_1p65"),
    ("trip", "trip.txt", None, "not found"),
    ("trip", "trip.txt", "v-sweep x vdd\n0 0 3.3\n0.01 0.01 3.3\n0.02 0.02 3.3\n", "lacks the columns y"),
    ("trip", "trip_neg40.txt", "vd x y ps ns vdd biasn\n-0.04 1.8 2.6 2.8 abc 3.3 1.0\n", "not numeric"),
    ("trip", "trip_pos40.txt", "vd x y ps ns vdd\n0.04 1.5 0.8 2.8 0.5 3.3\n", "lacks the columns biasn"),
])
def test_rrcomp_post_fails_on_missing_and_garbled_output(tmp_path, capsys, monkeypatch, bench, name, text, message):
    print(f"post-processing {bench} with {name} {'missing' if text is None else 'garbled'}")
    run = tmp_path / "run"
    run.mkdir()
    if bench == "trip":
        write_trip(run)
        (tmp_path / "designs" / "sky130").mkdir(parents=True)
        (tmp_path / "designs" / "sky130" / "rrcomp.json").write_text(json.dumps(INVERTER_DESIGN))
    if text is None:
        (run / name).unlink(missing_ok=True)
    else:
        (run / name).write_text(text)
    before = {path: (run / path).read_text() for path in listing(run)}
    monkeypatch.chdir(tmp_path)
    assert post.main([bench, "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)]) == 1
    captured = capsys.readouterr()
    assert f"post {bench}:" in captured.err and message in captured.err and " = " not in captured.out
    assert {path: (run / path).read_text() for path in listing(run)} == before


@pytest.mark.parametrize("order", [list(INVERTER_STATES), list(INVERTER_STATES)[::-1]])
def test_starve_margin_takes_the_least_in_both_orders(order):
    print(f"MD7 margin with the states listed as {order}")
    table = Table.load(TABLES, "n", "tt")
    states = {name: INVERTER_STATES[name] for name in order}
    margin = benches.starve_margin(states, table, INVERTER_DESIGN)
    assert margin == pytest.approx(1e3 * (0.5 - table_vdsat("n", 1.0, 0.0, 20.0)), abs=1e-3)


def test_starve_margin_needs_a_positive_state():
    print("MD7 margin without a state of positive vd")
    table = Table.load(TABLES, "n", "tt")
    states = {name: state for name, state in INVERTER_STATES.items() if state["vd"] < 0}
    with pytest.raises(IllrailError, match="positive vd"):
        benches.starve_margin(states, table, INVERTER_DESIGN)
