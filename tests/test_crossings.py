# Corner-crossing script readers

import importlib.util
import math

import pytest

from illrail.errors import IllrailError

from conftest import ROOT


def crossings():
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_printed_lines_read_and_refused():
    print("signoff sim lines with clean figures, a failed run and a value that is not finite")
    module = crossings()
    text = ("psrr sf_cold vcm=0.5: psrr_10k_db=94.8, psrr_100k_db=84.1\n"
            "psrr sf_hot vcm=0.5: the post of bench psrr exited with 1\n"
            "psrr fs_cold vcm=0.5: psrr_10k_db=nan, psrr_100k_db=84.1\n"
            "row psrr_10k, met on the schematic\n")
    found = module.read_printed(text, "psrr")
    assert module.printed_figure(found, ("sf_cold", (0.5,)), "psrr_10k_db") == pytest.approx(94.8)
    with pytest.raises(IllrailError, match="exited with 1"):
        module.printed_figure(found, ("sf_hot", (0.5,)), "psrr_10k_db")
    with pytest.raises(IllrailError, match="psrr_10k_db=nan"):
        module.printed_figure(found, ("fs_cold", (0.5,)), "psrr_10k_db")
    with pytest.raises(IllrailError, match="no line"):
        module.printed_figure(found, ("fs_hot", (0.5,)), "psrr_10k_db")
    with pytest.raises(IllrailError, match="no psrr_1k_db"):
        module.printed_figure(found, ("sf_cold", (0.5,)), "psrr_1k_db")


def test_values_file_missing_and_incomplete(tmp_path):
    print("values.csv that was never written, and one without the row asked for")
    module = crossings()
    with pytest.raises(IllrailError, match="was not written"):
        module.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npsrr_10k,sf_cold vcm=2.8,94.83,dB,schematic\n")
    values = module.read_values(path)
    assert module.row_figure(values, "psrr_10k", ("sf_cold", (2.8,))) == pytest.approx(94.83)
    with pytest.raises(IllrailError, match="no psrr_100k value"):
        module.row_figure(values, "psrr_100k", ("sf_cold", (2.8,)))


def test_values_file_garbled(tmp_path):
    print("values.csv with a value that is not a number")
    module = crossings()
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npsrr_10k,sf_cold vcm=2.8,none,dB,schematic\n")
    with pytest.raises(IllrailError, match="line 2 cannot be read"):
        module.read_values(path)


LIMITS = {"decision": (1, None), "recovery_vcm0p5": (None, 150), "recovery_vcm1p65": (None, 150),
          "recovery_vcm2p8": (None, 150), "clamp_pm": (45, None), "no_false_edge": (None, 0)}


def decision_text(corner, lines, edges=None):
    edges = edges or {}
    return "".join(f"decision {corner} vcm={level:g}: correct={correct:g}, delay_fall_ns={fall:g}, "
                   f"delay_rise_ns={rise:g}, false_edges={edges.get(level, 0):g}\n"
                   for level, (correct, fall, rise) in lines.items())


def test_decision_line_met_and_top_level_below_supply():
    print("rrcomp decision lines at the low supply, every row met, one delay exactly at the limit")
    module = crossings()
    levels = module.decision_levels(3.0)
    assert levels == (0.05, 0.5, 1.65, 2.8, 2.95)
    text = decision_text("ff_hot_low_supply", {0.05: (1, 70.1, 95.2), 0.5: (1, 80.0, 76.7), 1.65: (1, 71.2, 150),
                                               2.8: (1, 73.0, 85.6), 2.95: (1, 74.0, 98.3)})
    printed = module.read_printed(text, "decision")
    line = module.decision_line(printed, "ff_hot_low_supply", levels, LIMITS)
    assert line.endswith("  none")
    assert "  1   71.2  150.0" in line


def test_decision_line_wrong_decision_and_missing_level():
    print("rrcomp decision line with a wrong decision at 0.05 V, then with the top level not run")
    module = crossings()
    levels = module.decision_levels(3.3)
    lines = {0.05: (0, 70, 1000), 0.5: (1, 70, 90), 1.65: (1, 70, 90), 2.8: (1, 70, 90), 3.25: (1, 70, 90)}
    line = module.decision_line(module.read_printed(decision_text("fs_hot", lines), "decision"), "fs_hot", levels, LIMITS)
    assert line.endswith("  decision at 0.05 V")
    del lines[3.25]
    printed = module.read_printed(decision_text("fs_hot", lines), "decision")
    with pytest.raises(IllrailError, match="no line"):
        module.decision_line(printed, "fs_hot", levels, LIMITS)


@pytest.mark.parametrize("positive, negative, missed", [(45.0, 88.1, False), (44.9, 88.1, True), (88.1, 44.9, True)])
def test_clamp_line_at_and_past_limit(positive, negative, missed):
    print(f"rrcomp clamp line with margins {positive} and {negative} degrees")
    module = crossings()
    text = (f"clamp sf_hot: pm_positive_deg={positive}, f_unity_positive_mhz=8.58, gain_positive_db=28.4, "
            f"pm_negative_deg={negative}, f_unity_negative_mhz=16.5, gain_negative_db=27.0, "
            f"pm_deg={min(positive, negative)}\n")
    line = module.clamp_line(module.read_printed(text, "clamp"), "sf_hot", LIMITS)
    assert line.endswith(f"clamp_pm {min(positive, negative):.1f} degrees" if missed else "  none")


def test_clamp_line_failed_run():
    print("rrcomp clamp line of a run whose command failed")
    module = crossings()
    printed = module.read_printed("clamp fs_cold: the command of bench clamp exited with 1\n", "clamp")
    with pytest.raises(IllrailError, match="exited with 1"):
        module.clamp_line(printed, "fs_cold", LIMITS)


def test_row_limits_read_missing_and_garbled(tmp_path):
    print("row limits from two files, then a row that neither holds, then a garbled file")
    module = crossings()
    first, second = tmp_path / "limits.toml", tmp_path / "own.toml"
    first.write_text('[[spec]]\nname = "decision"\nfigure = "decision.correct"\nmin = 1\n')
    second.write_text('[[spec]]\nname = "clamp_pm"\nfigure = "clamp.pm_deg"\nmin = 45\n')
    assert module.row_limits(["decision", "clamp_pm"], [first, second]) == {"decision": (1, None), "clamp_pm": (45, None)}
    with pytest.raises(IllrailError, match="no row recovery_vcm0p5"):
        module.row_limits(["decision", "recovery_vcm0p5"], [first, second])
    second.write_text("[[spec]\nname = ")
    with pytest.raises(IllrailError, match="cannot be read"):
        module.row_limits(["decision"], [first, second])


def test_row_limits_of_the_project():
    print("rrcomp rows of the step in the project's limits and own rows")
    module = crossings()
    rows = ["recovery_vcm0p5", "recovery_vcm1p65", "recovery_vcm2p8"]
    found = module.row_limits(["decision", "no_false_edge", "clamp_pm", *rows])
    assert found["decision"][0] == 1 and found["clamp_pm"][0] == 45 and found["no_false_edge"] == (None, 0)
    assert all(found[row][1] == 150 for row in rows)


TRIP_LIMITS = {"trip_point": (1.4, 1.9), "trip_md1_room": (0, None), "trip_md2_room": (0, None),
               "trip_md7_room": (0, None)}
RECOVERY_LIMITS = {"recovery_vcm0p5": (None, 150), "recovery_vcm1p65": (None, 150), "recovery_vcm2p8": (None, 150),
                   "recovery_spread": (None, 25), "min_headroom": (0, None)}


def trip_text(corner, trip=1.65, md1=50.0, md2=40.0, md7=60.0):
    return (f"trip {corner}: trip_v={trip:g}, md1_margin_mv={md1:g}, md2_margin_mv={md2:g}, "
            f"md7_margin_mv={md7:g}, y_low_v=0.312, y_high_v=2.71, x_travel_mv=83.4\n")


def recovery_text(corner, low=90.0, middle=100.0, high=110.0, spread=22.2, headroom=12.5):
    return (f"recovery {corner}: delay_vcm0p5_ns={low:g}, delay_vcm1p65_ns={middle:g}, delay_vcm2p8_ns={high:g}, "
            f"spread_pct={spread:g}, min_headroom_mv={headroom:g}, kick_bias1_mv=4.1\n")


def test_trip_line_met_at_the_limits():
    print("rrcomp trip line with the trip point at both ends of its window and every room exactly 0 mV")
    module = crossings()
    for trip in (1.4, 1.9):
        printed = module.read_printed(trip_text("fs_hot", trip, 0, 0, 0), "trip")
        line = module.figure_line(printed, "fs_hot", module.TRIP_COLUMNS, TRIP_LIMITS)
        assert line.endswith("  none")
        assert f"{trip:9.3f}" in line and "    0.312     2.710" in line


@pytest.mark.parametrize("changes, missed", [
    ({"trip": 1.901}, "trip_point 1.901 V"),
    ({"trip": 1.399}, "trip_point 1.399 V"),
    ({"md2": -0.1}, "trip_md2_room -0.1 mV"),
    ({"md1": -94.0, "md7": -76.2}, "trip_md1_room -94.0 mV, trip_md7_room -76.2 mV"),
])
def test_trip_line_past_the_limits(changes, missed):
    print(f"rrcomp trip line with {changes}")
    module = crossings()
    printed = module.read_printed(trip_text("fs_cold", **changes), "trip")
    line = module.figure_line(printed, "fs_cold", module.TRIP_COLUMNS, TRIP_LIMITS)
    assert line.endswith("  " + missed)


def test_trip_line_failed_run_and_missing_figure():
    print("rrcomp trip line of a post that stopped, then of one that printed no MD7 room")
    module = crossings()
    printed = module.read_printed("trip sf_cold: the post of bench trip exited with 1\n", "trip")
    with pytest.raises(IllrailError, match="exited with 1"):
        module.figure_line(printed, "sf_cold", module.TRIP_COLUMNS, TRIP_LIMITS)
    text = trip_text("sf_cold").replace("md7_margin_mv=60, ", "")
    with pytest.raises(IllrailError, match="no md7_margin_mv was printed"):
        module.figure_line(module.read_printed(text, "trip"), "sf_cold", module.TRIP_COLUMNS, TRIP_LIMITS)


@pytest.mark.parametrize("changes, missed", [
    ({}, "none"),
    ({"low": 150.0, "headroom": 0.0}, "none"),
    ({"low": 150.1}, "recovery_vcm0p5 150.1 ns"),
    ({"high": 150.1, "spread": 66.8}, "recovery_vcm2p8 150.1 ns, recovery_spread 66.8 % (stretch)"),
    ({"spread": 25.1}, "recovery_spread 25.1 % (stretch)"),
    ({"headroom": -0.1}, "min_headroom -0.1 mV"),
])
def test_recovery_line(changes, missed):
    print(f"rrcomp recovery line with {changes or 'every row met'}")
    module = crossings()
    printed = module.read_printed(recovery_text("ss_cold_low_supply", **changes), "recovery")
    line = module.figure_line(printed, "ss_cold_low_supply", module.RECOVERY_COLUMNS, RECOVERY_LIMITS,
                              {"recovery_spread"})
    assert line.endswith("  " + missed)


def test_recovery_line_with_a_figure_that_is_not_finite():
    print("rrcomp recovery line whose headroom is nan")
    module = crossings()
    printed = module.read_printed(recovery_text("ff_hot_low_supply", headroom=math.nan), "recovery")
    with pytest.raises(IllrailError, match="min_headroom_mv=nan"):
        module.figure_line(printed, "ff_hot_low_supply", module.RECOVERY_COLUMNS, RECOVERY_LIMITS)


def test_figure_header_names_the_limits():
    print("header of the recovery table, with its limits and the stretch row")
    module = crossings()
    header = module.figure_header(module.RECOVERY_COLUMNS, RECOVERY_LIMITS, {"recovery_spread"})
    assert "recovery_vcm1p65 at most 150 ns" in header
    assert "recovery_spread (stretch) at most 25 %" in header and "min_headroom at least 0 mV" in header


def test_stretch_rows_read_and_refused(tmp_path):
    print("stretch flags from a rows file, then a row that it does not hold")
    module = crossings()
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "recovery_spread"\nmax = 25\nstretch = true\n'
                    '[[spec]]\nname = "min_headroom"\nmin = 0\n')
    assert module.stretch_rows(["recovery_spread", "min_headroom"], [path]) == {"recovery_spread"}
    with pytest.raises(IllrailError, match="no row trip_point"):
        module.stretch_rows(["trip_point"], [path])


def test_trip_and_recovery_rows_of_the_project():
    print("rrcomp trip and recovery rows in the project's limits and own rows")
    module = crossings()
    rows = [row for _, row, *_ in module.TRIP_COLUMNS + module.RECOVERY_COLUMNS if row is not None]
    found = module.row_limits(rows)
    assert found["trip_point"] == (1.4, 1.9) and found["min_headroom"] == (0, None)
    assert found["recovery_spread"] == (None, 25)
    assert module.stretch_rows(rows) == {"recovery_spread"}


def test_decision_line_counts_false_edges():
    print("a pulse of q after the step that keeps the sign of vd is two false edges, and none is met")
    module = crossings()
    levels = module.decision_levels(3.3)
    lines = {level: (1, 90.0, 100.0) for level in levels}
    clean = module.decision_line(module.read_printed(decision_text("sf_hot", lines), "decision"), "sf_hot", levels, LIMITS)
    assert clean.endswith("none")
    text = decision_text("sf_hot", lines, {0.5: 2})
    line = module.decision_line(module.read_printed(text, "decision"), "sf_hot", levels, LIMITS)
    assert line.endswith("no_false_edge 2 at 0.5 V")
