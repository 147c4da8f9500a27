# Comparator sizing, transfer sweep and recovery estimate


import numpy as np
import pytest

from illrail import clamp, ratio, rrcomp, sizing, tables, views
from illrail import kit as kits
from illrail.errors import IllrailError

from conftest import ROOT, make_project
from test_sizing import measured_ratio

KIT = kits.get("sky130")


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """One sized project at tt, because a sizing runs the transfer sweep in ngspice."""
    project = make_project(tmp_path_factory.mktemp("comparator"))
    return project, sizing.size(KIT, project, ratio_path=measured_ratio(project))


def corner_tables(project):
    return tables.Table.load(project / "build" / "tables" / "sky130", "n", "tt"), \
        tables.Table.load(project / "build" / "tables" / "sky130", "p", "tt")


def test_trip_point_sweep_hand_calculation(sized):
    print("swept trip point against vdd less MD8's triode drop and MD2's Vsg at I_s")
    project, design = sized
    table_n, table_p = corner_tables(project)
    devices, starve = design["rrcomp"]["devices"], design["rrcomp"]["starve_ua"] * 1e-6
    unit = design["rrgm"]["corners"]["tt"]["unit_ua"] * 1e-6

    # MD8 in deep triode: a resistor of 1 / (uCox W/L (Vsg - Vt)) at the gate voltage of biasp
    tail = design["rrin"]["devices"]["source_p"]
    gate = tables.vgs_at(table_p, unit, tail["w"], tail["l"])
    mobility, threshold = ratio.square_law(table_p, devices["MD8"]["l"])
    drop = starve / (mobility * devices["MD8"]["w"] / devices["MD8"]["l"] * (gate - threshold))

    # MD2 in saturation at I_s, its source a drop below vdd
    md2 = devices["MD2"]
    vsg = tables.vgs_at(table_p, starve, md2["w"], md2["l"], drop)
    hand = KIT.vdd - drop - vsg
    swept = design["rrcomp"]["corners"]["tt"]["trip_v"]
    print(f"hand {hand:.3f} V (drop {drop * 1e3:.0f} mV, Vsg {vsg:.3f} V), swept {swept:.3f} V")
    assert 0 < drop < 0.2
    assert swept == pytest.approx(hand, abs=0.07)


def test_md2_takes_its_vsg_from_the_tables(sized):
    print("MD2 drawn for the target Vsg at I_s, narrow and long")
    project, design = sized
    _, table_p = corner_tables(project)
    md2, starve = design["rrcomp"]["devices"]["MD2"], design["rrcomp"]["starve_ua"] * 1e-6
    target = sizing.load_targets(project / "designs" / "sky130" / "rrcomp.targets.toml")["rrcomp"]["inverter_p_vsg_v"]
    assert md2["w"] == KIT.min_width and md2["l"] > 2
    assert tables.vgs_at(table_p, starve, md2["w"], md2["l"]) == pytest.approx(target, abs=0.02)


def test_md8_carries_three_times_the_starving_current(sized):
    print("MD8 in saturation at the gate voltage of biasp carries at least three times I_s")
    project, design = sized
    _, table_p = corner_tables(project)
    md8, starve = design["rrcomp"]["devices"]["MD8"], design["rrcomp"]["starve_ua"] * 1e-6
    tail = design["rrin"]["devices"]["source_p"]
    gate = tables.vgs_at(table_p, design["rrgm"]["corners"]["tt"]["unit_ua"] * 1e-6, tail["w"], tail["l"])
    carried = tables.current_at(table_p, md8, gate)
    assert carried >= 3 * starve


@pytest.mark.parametrize("n_active, p_active, expected", [
    (True, False, ("d", "2I + d", "I + d")),
    (True, True, ("I + d", "3I + d", "2I + d")),
    (False, True, ("2I + d", "4I + d", "3I + d")),
])
def test_mirror_currents_in_each_region(n_active, p_active, expected):
    print(f"mirror currents with the n pairs {'on' if n_active else 'off'} and the p pairs {'on' if p_active else 'off'}")
    unit, floor = 0.5e-6, 0.125e-6
    values = {"d": floor, "I + d": unit + floor, "2I + d": 2 * unit + floor, "3I + d": 3 * unit + floor,
              "4I + d": 4 * unit + floor}
    found = rrcomp.mirror_currents(n_active, p_active, unit, floor)
    assert found == pytest.approx(tuple(values[name] for name in expected))


def test_mirror_currents_need_a_conducting_pair():
    print("no conducting pair gives no mirror states")
    with pytest.raises(IllrailError, match="neither input polarity"):
        rrcomp.mirror_currents(False, False, 0.5e-6, 0.125e-6)


def test_mirror_term_hand_calculation(sized):
    print("mirror slew from d to I + d against C dV / dI read off the raw table")
    project, design = sized
    table_n, _ = corner_tables(project)
    mirror = design["rrgm"]["devices"]["mirror"]
    unit = design["rrgm"]["corners"]["tt"]["unit_ua"] * 1e-6
    floor = design["rrgm"]["corners"]["tt"]["floor_ua"] * 1e-6
    capacitance = design["rrcomp"]["corners"]["tt"]["c_md_ff"] * 1e-15

    # gate voltages at the two currents from the table's own points, linear between neighbours
    length = min(table_n.lengths, key=lambda value: abs(value - mirror["l"]))
    current = table_n.curve("id", length) * (mirror["w"] / table_n.width) * (length / mirror["l"])

    def gate(target):
        above = int(np.argmax(current >= target))
        share = (target - current[above - 1]) / (current[above] - current[above - 1])
        return table_n.vgs[above - 1] + share * (table_n.vgs[above] - table_n.vgs[above - 1])

    hand = capacitance * (gate(unit + floor) - gate(floor)) / unit
    found = rrcomp.mirror_time(table_n, mirror, capacitance, floor, unit + floor)
    print(f"hand {hand * 1e9:.2f} ns, tool {found * 1e9:.2f} ns")

    # the tool also applies the narrow-width correction of the width sweep, which the hand reading leaves out
    assert found == pytest.approx(hand, rel=0.1)
    assert found == pytest.approx(rrcomp.mirror_time(table_n, mirror, capacitance, unit + floor, floor))


def test_mirror_term_refuses_no_change(sized):
    print("a mirror that does not move has no slew time")
    project, design = sized
    table_n, _ = corner_tables(project)
    with pytest.raises(IllrailError, match="no slew time"):
        rrcomp.mirror_time(table_n, design["rrgm"]["devices"]["mirror"], 50e-15, 1e-6, 1e-6)


@pytest.mark.parametrize("start_y, target_y, current", [(0.4, 1.65, 1e-6), (2.7, 1.65, -1e-6)])
def test_y_slew_at_constant_current_in_both_directions(start_y, target_y, current):
    print(f"y from {start_y} V to {target_y} V on a constant {current * 1e6:+.0f} uA into 10 fF")
    x = np.linspace(0, 3.3, 34)
    found = rrcomp.y_slew(x, np.full_like(x, current), 1.65, start_y, target_y, 0.0, 10e-15)
    assert found == pytest.approx(10e-15 * abs(target_y - start_y) / abs(current), rel=0.01)


def test_y_slew_waits_for_x_to_turn_the_current():
    print("y held at its clamp level until x has moved past the point where the current turns")
    x = np.linspace(0, 3.3, 3301)
    current = np.where(x < 1.6, 1e-6, -1e-6)
    moving = rrcomp.y_slew(x, current, 1.7, 0.4, 1.65, -1e7, 10e-15)
    assert moving == pytest.approx(10e-9 + 12.5e-9, rel=0.02)


def test_y_slew_that_never_arrives_fails():
    print("y pushed away from its target never arrives")
    x = np.linspace(0, 3.3, 34)
    with pytest.raises(IllrailError, match="does not reach"):
        rrcomp.y_slew(x, np.full_like(x, -1e-6), 1.65, 0.4, 1.65, 0.0, 10e-15)


def test_followers_are_the_narrowest_that_hold(sized):
    print("MD3 and MD4 at the first width whose clamp levels keep room at every corner")
    project, design = sized
    devices = design["rrcomp"]["devices"]
    found = {(polarity, corner): tables.Table.load(project / "build" / "tables" / "sky130", polarity, corner)
             for polarity in ("n", "p") for corner in ("tt",)}
    unit = design["rrgm"]["corners"]["tt"]["unit_ua"] * 1e-6
    width = devices["MD3"]["w"]
    assert devices["MD4"]["w"] == width
    margin = sizing.load_targets(project / "designs" / "sky130" / "rrcomp.targets.toml")["rrcomp"]["clamp_margin_v"]

    def room(size):
        levels = rrcomp.clamp_levels(found, "tt", devices, 2 * unit, 1.5 * unit, KIT.vdd, size, devices["MD3"]["l"])
        return min(levels["room_high_v"], levels["room_low_v"])

    assert room(width) >= margin
    narrower = [size for size in rrcomp.CLAMP_WIDTHS if size < width]
    if narrower:
        assert room(narrower[-1]) < margin


@pytest.mark.parametrize("change, message", [
    ({"starve_p_share": 2.99}, "3 or more"),
    ({"starve_current": -1.0}, "must be positive"),
    ({"clamp_margin_v": -0.001}, "must not be negative"),
    ({"clamp_length_um": "long"}, "garbles"),
])
def test_garbled_rrcomp_targets_fail(tmp_path, change, message):
    print(f"rrcomp targets with {change}")
    text = (ROOT / "designs" / "sky130" / "rrcomp.targets.toml").read_text()
    for key, value in change.items():
        value = f'"{value}"' if isinstance(value, str) else value
        text = "\n".join(f"{key} = {value}" if line.startswith(f"{key} =") else line for line in text.splitlines())
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(IllrailError, match=message):
        sizing.load_targets(path)


def test_limits_of_the_rrcomp_targets_pass(tmp_path):
    print("MD8 at exactly three times I_s and a zero follower margin are accepted")
    text = (ROOT / "designs" / "sky130" / "rrcomp.targets.toml").read_text()
    assert "starve_p_share = 3.0" in text
    text = text.replace("clamp_margin_v = 0.0", "clamp_margin_v = 0")
    path = tmp_path / "targets.toml"
    path.write_text(text)
    values = sizing.load_targets(path)["rrcomp"]
    assert values["starve_p_share"] == 3.0 and values["clamp_margin_v"] == 0.0


def test_missing_rrcomp_targets_fail(tmp_path):
    print("targets without an rrcomp section")
    text = (ROOT / "designs" / "sky130" / "rrcomp.targets.toml").read_text()
    path = tmp_path / "targets.toml"
    path.write_text(text.split("[rrcomp]")[0])
    with pytest.raises(IllrailError, match="garbled"):
        sizing.load_targets(path)


def test_netlist_instantiates_rrgm_and_eight_devices(sized):
    print("rrcomp netlist: rrgm as an instance, MD1 to MD8, no multiplier")
    _, design = sized
    text = views.netlist(KIT, design, "a test")["rrcomp.spice"]
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt rrcomp vdd vss inp inn q" and lines[-1] == ".ends rrcomp"
    assert lines[1] == "XGM vdd vss inp inn x biasn biasp rrgm"
    assert sorted(line.split()[0] for line in lines[2:-1]) == [f"XMD{index}" for index in range(1, 9)]
    assert " m=" not in text
    symbol = views.symbol(design, "a test", "rrcomp")
    assert [name for name in ("inp", "inn", "vdd", "vss", "q") if f"name={name} " in symbol] == ["inp", "inn", "vdd", "vss", "q"]


@pytest.mark.parametrize("trip, named", [(1.399, True), (1.401, False), (1.899, False), (1.901, True)])
def test_trip_point_just_past_and_inside_its_window(trip, named):
    print(f"a trip point of {trip} V {'is' if named else 'is not'} named as a warning")
    corners = {"tt": {"trip_v": 1.65}, "ss_cold": {"trip_v": trip}}
    notes = rrcomp.trip_warnings(corners)
    assert bool(notes) == named
    if named:
        assert "ss_cold" in notes[0] and "tt" not in notes[0]


def test_clamp_probe_moves_both_follower_gates():
    print("the loop-gain copy of rrcomp puts both follower gates on yf behind the probe")
    text = (ROOT / "cells" / "sky130" / "rrcomp.spice").read_text()
    probed = clamp.probed(text, "voltage")
    assert probed.splitlines()[0].startswith(".subckt rrcomp_voltage ")
    assert sum(1 for line in probed.splitlines() if line.split()[:4][2:4] == ["yf", "x"]) == 2
    assert "vprobe yf y dc 0 ac 1" in probed


def test_clamp_probe_refuses_a_netlist_without_both_followers():
    print("a netlist with one follower cannot be probed")
    text = (ROOT / "cells" / "sky130" / "rrcomp.spice").read_text()
    single = "\n".join(line for line in text.splitlines() if not line.startswith("XMD4"))
    with pytest.raises(IllrailError, match="found 1 devices"):
        clamp.probed(single, "voltage")
    with pytest.raises(IllrailError, match="no rrcomp"):
        clamp.probed(text.replace(".subckt rrcomp", ".subckt other"), "voltage")
