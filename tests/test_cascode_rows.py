# Settled headroom, cascode current and kick rows

import json
import shutil

import numpy as np
import pytest

from illrail import benches, post
from illrail.errors import IllrailError
from illrail.tables import Table, current_at

from conftest import CASES, listing
from test_kick import kick_data, worst
from test_rrcomp_benches import RRCOMP, TABLES, figures_of, fixtures, recovery_project, table_vdsat

LEVELS = ("0p5", "1p65", "2p8")
CELLS = {"p": {"w": 6.85, "l": 1.0, "series": 1}, "n": {"w": 5.33, "l": 1.0, "series": 1}}
DESIGN = {"rrgm": {"fold_floor": 0.45, "corners": {"tt": {"unit_ua": 0.5}},
                   "devices": {"cascode_p": CELLS["p"], "cascode_n": CELLS["n"]}}}
SETTLED = {"fp1": 2.8, "fp2": 2.8, "md": 1.65, "x": 1.65, "fn1": 0.5, "fn2": 0.5, "bias1": 1.8, "bias2": 1.5}
REFERENCE = CASES / "cascode_current" / "ngspice_tt.json"


def tables():
    return Table.load(TABLES, "n", "tt"), Table.load(TABLES, "p", "tt")


def held_data(levels=LEVELS):
    """The fixture's input with the cascode nets of every level held still, each cascode at 1.0 V of gate drive."""
    make = fixtures()
    time = make.time_points(make.END)
    data = {"time": time, "vd": make.input_wave(time), "vdd": np.full_like(time, 3.3)}
    for suffix in levels:
        for node, value in SETTLED.items():
            data[f"{node}_{suffix}"] = np.full_like(time, value)
    return data


def set_at(data, column, moment, value):
    data[column][int(np.argmin(np.abs(data["time"] - moment)))] = value


def mcp1_drain(margin):
    """md that leaves MCP1 the given Vds - Vdsat."""
    return SETTLED["fp1"] - table_vdsat("p", 1.0, 0.5) - margin


def mcn2_drain(margin):
    """x that leaves MCN2 the given Vds - Vdsat."""
    return SETTLED["fn2"] + table_vdsat("n", 1.0, 0.5) + margin


def mixed_data():
    names = ["time", "vd", "vdd"] + [f"{node}_{suffix}" for suffix in LEVELS for node in post.RECOVERY_NODES]
    return dict(zip(names, benches.read_curve(RRCOMP / "mixed" / "recovery.txt", names)))


def mixed_run(tmp_path, monkeypatch, unit_ua=0.5, corners=None):
    run = recovery_project(tmp_path)
    path = tmp_path / "designs" / "sky130" / "rrcomp.json"
    design = json.loads(path.read_text())
    design["rrgm"]["corners"] = corners if corners is not None else {"tt": {"unit_ua": unit_ua}}
    path.write_text(json.dumps(design))
    shutil.copy(RRCOMP / "mixed" / "recovery.txt", run)
    monkeypatch.chdir(tmp_path)
    return run


# settled headroom

@pytest.mark.parametrize("margins", [(0.10, 0.20), (0.20, 0.10)])
def test_settled_headroom_takes_the_lesser_device_in_both_orders(margins):
    print(f"MCP1 left {margins[0]} V and MCN2 {margins[1]} V over Vdsat at the end of the -40 mV hold")
    data = held_data()
    set_at(data, "md_1p65", 4e-6, mcp1_drain(margins[0]))
    set_at(data, "x_1p65", 4e-6, mcn2_drain(margins[1]))
    found = benches.settled_headroom(data, LEVELS, tables(), DESIGN)
    assert found["device"] == ("MCP1" if margins[0] < margins[1] else "MCN2")
    assert found["margin"] == pytest.approx(min(margins), abs=1e-9)
    assert found["suffix"] == "1p65" and found["time"] == pytest.approx(4e-6) and found["vd"] == pytest.approx(-0.04)


@pytest.mark.parametrize("levels", [LEVELS, LEVELS[::-1]])
@pytest.mark.parametrize("margins", [(0.15, 0.05), (0.05, 0.15)])
def test_settled_headroom_takes_the_lesser_hold_in_both_orders(levels, margins):
    print(f"MCN2 at Vcm 0.5 V left {margins[0]} V at 2 us and {margins[1]} V at 8 us, levels listed as {levels}")
    data = held_data()
    set_at(data, "x_0p5", 2e-6, mcn2_drain(margins[0]))
    set_at(data, "x_0p5", 8e-6, mcn2_drain(margins[1]))

    # put a dip inside a hold, which is no settled state
    set_at(data, "x_0p5", 3e-6, mcn2_drain(-0.3))
    found = benches.settled_headroom(data, levels, tables(), DESIGN)
    assert found["device"] == "MCN2" and found["suffix"] == "0p5"
    assert found["margin"] == pytest.approx(min(margins), abs=1e-9)
    assert found["time"] == pytest.approx(2e-6 if margins[0] < margins[1] else 8e-6)
    assert found["vd"] == pytest.approx(0.4 if margins[0] < margins[1] else 0.04)
    assert benches.cascode_headroom(data, "0p5", tables(), DESIGN)[0] == pytest.approx(-0.3, abs=1e-9)


@pytest.mark.parametrize("margin", [1e-4, -1e-4])
def test_settled_headroom_just_past_zero(margin):
    print(f"MCN2 left {margin * 1e3:+g} mV over Vdsat at the end of the run")
    data = held_data()
    set_at(data, "x_2p8", 8e-6, mcn2_drain(margin))
    found = benches.settled_headroom(data, LEVELS, tables(), DESIGN)
    assert found["margin"] == pytest.approx(margin, abs=1e-9)
    assert (found["margin"] > 0) == (margin > 0)


def test_settled_headroom_refuses_a_missing_or_garbled_input():
    print("waveforms without fn2_2p8 or vd, with a nan, and with a vd that never steps")
    data = held_data()
    del data["fn2_2p8"]
    with pytest.raises(IllrailError, match="lacks the columns fn2_2p8"):
        benches.settled_headroom(data, LEVELS, tables(), DESIGN)
    data = held_data()
    del data["vd"]
    with pytest.raises(IllrailError, match="lacks the columns vd"):
        benches.settled_headroom(data, LEVELS, tables(), DESIGN)
    data = held_data()
    data["md_0p5"][10] = np.nan
    with pytest.raises(IllrailError, match="md_0p5 is not finite"):
        benches.settled_headroom(data, LEVELS, tables(), DESIGN)
    data = held_data()
    data["vd"] = np.full_like(data["time"], 0.4)
    with pytest.raises(IllrailError, match="never steps"):
        benches.settled_headroom(data, LEVELS, tables(), DESIGN)


def test_recovery_post_without_a_cascode_net_fails(tmp_path, capsys, monkeypatch):
    print("recovery output without fn1_0p5")
    run = mixed_run(tmp_path, monkeypatch)
    lines = (run / "recovery.txt").read_text().splitlines()
    column = lines[0].split().index("fn1_0p5")
    kept = [" ".join(word for number, word in enumerate(line.split()) if number != column) for line in lines]
    (run / "recovery.txt").write_text("\n".join(kept) + "\n")
    before = {path: (run / path).read_text() for path in listing(run)}
    assert post.main(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)]) == 1
    captured = capsys.readouterr()
    assert "lacks the columns fn1_0p5" in captured.err and " = " not in captured.out
    assert {path: (run / path).read_text() for path in listing(run)} == before


# cascode current

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_current_saturated_triode_and_reversed(polarity):
    print(f"{polarity}-channel cascode at 1.0 V of gate drive and 0.5 V of body bias: Vds of 1.0, 0.05 and -0.1 V")
    table = Table.load(TABLES, polarity, "tt")
    cell = CELLS[polarity]

    def current(vds, vgs=1.0, body=0.5):
        return float(benches.terminal_current(table, cell["w"], cell["l"], vds, vgs, body))

    # check saturation, where the reverse term is negligible
    saturated = current(1.0)
    assert saturated == pytest.approx(current_at(table, cell, 1.0, 0.5), rel=1e-3)

    # check triode, the forward term less the reverse one at the drain
    triode = current(0.05)
    assert 0 < triode < saturated
    assert triode == pytest.approx(current_at(table, cell, 1.0, 0.5) - current_at(table, cell, 0.95, 0.55), rel=1e-3)

    # reverse the device, which is the same device seen from its drain
    reversed_current = current(-0.1)
    assert reversed_current < 0
    assert reversed_current == pytest.approx(-current(0.1, 1.1, 0.4), rel=1e-9)


def test_current_clamps_the_gate_to_the_table():
    print("an n cascode with its gate 0.3 V under its source, and one with 3.5 V of gate drive")
    table = Table.load(TABLES, "n", "tt")
    off = float(benches.terminal_current(table, 5.33, 1.0, 1.0, -0.3, 0.5))
    assert abs(off) < 1e-11
    over = benches.saturated_density(table, [3.5, -0.3], 1.0, 0.0)
    assert over == pytest.approx(benches.saturated_density(table, [3.3, 0.0], 1.0, 0.0), rel=1e-12)
    with pytest.raises(IllrailError, match="not finite"):
        benches.terminal_current(table, 5.33, 1.0, 1.0, np.nan, 0.5)


REFERENCE_POINTS = json.loads(REFERENCE.read_text())["points"]


@pytest.mark.parametrize("name", sorted(REFERENCE_POINTS))
def test_current_against_ngspice(name):
    # The table is taken at Vds = 1 V with its width correction at zero body bias, so a saturated point must
    # agree within 15% and a triode or reversed point within 30%. A factor of 2 or a swapped drain and source
    # falls outside both.
    point = REFERENCE_POINTS[name]
    sign = 1 if point["polarity"] == "n" else -1
    vds, vgs = sign * (point["drain"] - point["source"]), sign * (point["gate"] - point["source"])
    body = sign * (point["source"] - point["body"])
    table = Table.load(TABLES, point["polarity"], "tt")
    found = float(benches.terminal_current(table, point["w"], point["l"], vds, vgs, body))
    tolerance = 0.15 if "saturated" in name else 0.30
    print(f"{name}: tables {found * 1e9:.2f} nA, ngspice {point['id_a'] * 1e9:.2f} nA, within {tolerance:.0%}")
    assert found * point["id_a"] > 0
    assert found == pytest.approx(point["id_a"], rel=tolerance)


@pytest.mark.parametrize("order", [LEVELS, LEVELS[::-1]])
def test_least_current_over_devices_and_levels_in_both_orders(order):
    print(f"MCN1 at Vcm 2.8 V reversed 1 ns after the first step, MCP2 at 0.5 V weakened, levels listed as {order}")
    data = held_data()
    set_at(data, "md_2p8", 2.001e-6, 0.45)
    set_at(data, "fp2_0p5", 5e-6, 2.7)
    found = benches.least_cascode_current(data, order, tables(), DESIGN)
    assert (found["device"], found["suffix"]) == ("MCN1", "2p8")
    assert found["time"] == pytest.approx(2.001e-6) and found["current"] < 0
    n_table = Table.load(TABLES, "n", "tt")
    expected = benches.terminal_current(n_table, 5.33, 1.0, -0.05, 1.0, 0.5)
    assert found["current"] == pytest.approx(float(expected))

    # restore MCN1 and leave the weakened MCP2 alone
    set_at(data, "md_2p8", 2.001e-6, SETTLED["md"])
    found = benches.least_cascode_current(data, order, tables(), DESIGN)
    assert (found["device"], found["suffix"]) == ("MCP2", "0p5") and found["time"] == pytest.approx(5e-6)


def test_sized_floor_needs_the_corner():
    print("the floor current d at a sized corner, at one the design file lacks, and without a fold floor")
    assert benches.sized_floor(DESIGN, "tt") == pytest.approx(0.45 * 0.5e-6)
    with pytest.raises(IllrailError, match="no rrgm sizing at corner sf_hot"):
        benches.sized_floor(DESIGN, "sf_hot")
    with pytest.raises(IllrailError, match="no usable rrgm fold_floor"):
        benches.sized_floor({"rrgm": {"corners": DESIGN["rrgm"]["corners"]}}, "tt")
    with pytest.raises(IllrailError, match="no usable rrgm unit_ua at corner tt"):
        benches.sized_floor({"rrgm": {"fold_floor": 0.45, "corners": {"tt": {}}}}, "tt")
    with pytest.raises(IllrailError, match="no usable width for rrgm device cascode_n"):
        benches.cascode_currents(held_data(), "0p5", tables(),
                                 {"rrgm": {"devices": {"cascode_p": CELLS["p"], "cascode_n": {"l": 1.0}}}})


def test_recovery_post_at_a_corner_the_design_lacks(tmp_path, capsys, monkeypatch):
    print("recovery post at tt with the design sized only at ss_cold")
    run = mixed_run(tmp_path, monkeypatch, corners={"ss_cold": {"unit_ua": 0.4}})
    before = {path: (run / path).read_text() for path in listing(run)}
    assert post.main(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)]) == 1
    captured = capsys.readouterr()
    assert "no rrgm sizing at corner tt" in captured.err and " = " not in captured.out
    assert {path: (run / path).read_text() for path in listing(run)} == before

    # drop the prediction, which leaves the share out and says so
    figures, errors = figures_of(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES),
                                  "--without-prediction"], capsys, ["cascode_min_na"])
    assert "cascode_floor_share" not in capsys.readouterr().out
    assert "floor share is left out" in errors


@pytest.mark.parametrize("share, over", [(0.501, True), (0.499, False)])
def test_floor_share_just_above_and_below_half(tmp_path, capsys, monkeypatch, share, over):
    print(f"the mixed fixture with d set for a floor share of {share}")
    least = benches.least_cascode_current(mixed_data(), LEVELS, tables(), DESIGN)["current"]
    run = mixed_run(tmp_path, monkeypatch, unit_ua=least / (0.45 * share) * 1e6)
    figures, _ = figures_of(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)], capsys,
                            ["cascode_floor_share"])
    assert figures["cascode_floor_share"] == pytest.approx(share, abs=1e-4)
    assert (figures["cascode_floor_share"] > 0.5) == over


# kick figure

@pytest.mark.parametrize("sizes", [(10, -25), (-25, 10)])
def test_kick_max_takes_the_greatest_in_both_orders(sizes):
    print(f"bias1 kicked by {sizes[0]} mV and biasp by {sizes[1]} mV at Vcm 1.65 V")
    found = worst(kick_data({("bias1", "1p65"): (sizes[0], 0, 0), ("biasp", "1p65"): (sizes[1], 0, 0)}))
    for entries in (found, dict(reversed(list(found.items())))):
        greatest = benches.greatest_kick(entries)
        assert greatest["net"] == ("biasp" if abs(sizes[1]) > abs(sizes[0]) else "bias1")
        assert greatest["kick"] == pytest.approx(-25e-3)
    with pytest.raises(IllrailError, match="no kick"):
        benches.greatest_kick({})


# the three figures through the post

def test_new_figures_on_the_mixed_fixture(tmp_path, capsys, monkeypatch):
    print("recovery post on the mixed fixture: settled headroom, least cascode current, floor share and kick")
    run = mixed_run(tmp_path, monkeypatch)
    names = ["settled_headroom_mv", "cascode_min_na", "cascode_floor_share", "kick_max_mv"]
    figures, errors = figures_of(["recovery", "--folder", str(run), "--corner", "tt", "--tables", str(TABLES)],
                                 capsys, names)

    # expect MCN2 at 1.65 V with x at 1.35 V at the end of the first hold
    assert figures["settled_headroom_mv"] == pytest.approx(1e3 * (1.35 - 0.5 - table_vdsat("n", 1.0, 0.5)), abs=0.01)
    assert "MCN2 at vcm1p65 at the end of the hold at vd +400 mV (2.000 us)" in errors

    # expect MCP2 at 1.65 V, its gate kicked 30 mV up 1 ns after the first step
    expected = current_at(Table.load(TABLES, "p", "tt"), CELLS["p"], 0.97, 0.5)
    assert figures["cascode_min_na"] == pytest.approx(expected * 1e9, rel=1e-2)
    assert figures["cascode_floor_share"] == pytest.approx(figures["cascode_min_na"] / (0.45 * 0.5e3), abs=1e-3)
    assert "MCP2 at vcm1p65 at 2.0010 us" in errors
    assert figures["kick_max_mv"] == pytest.approx(30.0, abs=1e-3)
