# Full-swing reversal figures

import importlib.util

import pytest

from illrail import benches, post

from conftest import CASES

FULLSWING = CASES / "fullswing"
NAMES = ["correct", "delay_ns", "delay_vcm0p03_fall_ns", "delay_vcm0p03_rise_ns", "delay_vcm3p27_fall_ns",
         "delay_vcm3p27_rise_ns"]


def fixtures():
    spec = importlib.util.spec_from_file_location("fullswing_fixtures", FULLSWING / "make_fixtures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(folder, capsys, extra=()):
    status = post.main(["fullswing", "--folder", str(folder), "--corner", "tt", *extra])
    captured = capsys.readouterr()
    figures = benches.read_values(captured.out, NAMES) if status == 0 else None
    return status, figures, captured.err


RUNS = [("clean", 1.0, 180.0, None), ("bounce", 0.0, 200.0, "vcm3p27_fall"), ("late", 0.0, 600.5556, "vcm0p03_rise"),
        ("early", 1.0, 599.4444, None)]


@pytest.mark.parametrize("run, correct, delay, failing", RUNS)
def test_fixture_figures(capsys, run, correct, delay, failing):
    print(f"fullswing post on the {run} fixture: correct {correct:g}, slowest {delay} ns")
    for extra in ([], ["--without-prediction"]):
        status, figures, errors = run_post(FULLSWING / run, capsys, extra)
        assert status == 0
        assert figures["correct"] == correct
        assert figures["delay_ns"] == pytest.approx(delay, abs=1e-3)
        assert figures["delay_vcm0p03_fall_ns"] == pytest.approx(100.0, abs=1e-3)
        assert figures["delay_vcm3p27_rise_ns"] == pytest.approx(90.0, abs=1e-3)
        if failing is None:
            assert "not a clean decision" not in errors
        else:
            assert f"case {failing} is not a clean decision" in errors
            assert errors.count("not a clean decision") == 1


def test_bounce_counts_three_crossings(capsys):
    print("the bounce fixture crosses VDD/2 three times in case 3")
    status, _, errors = run_post(FULLSWING / "bounce", capsys)
    assert status == 0 and "3 crossings of VDD/2" in errors


def test_two_crossings_back_to_the_old_level(tmp_path, capsys):
    print("case 4 rises and falls back, so q crosses VDD/2 twice and ends at the old level")
    make = fixtures()
    outputs = dict(make.clean_outputs(), **{"4": make.edge(50, 0.0, make.VDD) + make.edge(130, make.VDD, 0.0)})
    make.write(tmp_path / "fullswing.txt", make.columns_of(outputs))
    status, figures, errors = run_post(tmp_path, capsys)
    assert status == 0 and figures["correct"] == 0.0
    assert figures["delay_vcm3p27_rise_ns"] == pytest.approx(130.0, abs=1e-3)
    assert "vcm3p27_rise" in errors and "2 crossings" in errors


@pytest.mark.parametrize("delays", [(180, 120, 100, 90), (90, 100, 120, 180)])
def test_slowest_case_in_both_orders(tmp_path, capsys, delays):
    print(f"delays {delays} ns in cases 1 to 4: the slowest is 180 ns")
    make = fixtures()
    make.write(tmp_path / "fullswing.txt", make.columns_of(make.clean_outputs(delays)))
    _, figures, _ = run_post(tmp_path, capsys)
    assert figures["correct"] == 1.0
    assert figures["delay_ns"] == pytest.approx(180.0, abs=1e-3)
    assert [figures[name] for name in NAMES[2:]] == pytest.approx(list(delays), abs=1e-3)


def test_cut_short_run_fails(capsys):
    print("a run that ends 0.5 us after the reversal")
    status, _, errors = run_post(FULLSWING / "cut_short", capsys)
    assert status == 1 and "cut short" in errors


def test_case_without_a_reversal_fails(tmp_path, capsys):
    print("vd of case 2 stays at -3.2 V")
    make = fixtures()
    make.write(tmp_path / "fullswing.txt", make.columns_of(make.clean_outputs(), held=("2",)))
    status, _, errors = run_post(tmp_path, capsys)
    assert status == 1 and "case vcm0p03_rise: vd never changes sign" in errors


def garble(text):
    lines = text.splitlines()
    lines[40] = lines[40].replace("3.3", "3.3.3", 1)
    return "\n".join(lines) + "\n"


def drop_q4(text):
    rows = [line.split() for line in text.splitlines()]
    index = rows[0].index("q_4")
    return "\n".join(" ".join(words[:index] + words[index + 1:]) for words in rows) + "\n"


@pytest.mark.parametrize("change, message", [(garble, "line 41 is not numeric"), (drop_q4, "lacks the columns q_4"),
                                             (lambda text: "", "is empty"), (None, "not found")])
def test_unreadable_output_fails(tmp_path, capsys, change, message):
    print(f"a fullswing.txt that should be refused with '{message}'")
    if change is not None:
        (tmp_path / "fullswing.txt").write_text(change((FULLSWING / "clean" / "fullswing.txt").read_text()))
    status, _, errors = run_post(tmp_path, capsys)
    assert status == 1 and message in errors
