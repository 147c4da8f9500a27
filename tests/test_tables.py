# Device tables

import json
import shutil

import numpy as np
import pytest

from illrail import kit as kits
from illrail import tables
from illrail.errors import IllrailError

from conftest import CASES

LENGTHS, BIASES = (10.0,), (0.0,)


def test_reader_parses_real_output():
    print("reading a committed ngspice sweep")
    vgs, table = tables.read_sweep(CASES / "sweep_n_tt.txt", LENGTHS, BIASES)
    assert vgs[0] == 0 and abs(vgs[-1] - 3.3) < 1e-9
    assert table["id"].shape == (1, 1, len(vgs))
    assert np.all(table["id"][0, 0, -10:] > 1e-5)


def test_reader_fails_on_missing_output(tmp_path):
    print("reading a sweep that is not there")
    with pytest.raises(IllrailError, match="not found"):
        tables.read_sweep(tmp_path / "sweep.txt", LENGTHS, BIASES)


def test_reader_fails_on_garbled_line(tmp_path):
    print("reading a sweep with a broken number")
    lines = (CASES / "sweep_n_tt.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(IllrailError, match="line 41 is not numeric"):
        tables.read_sweep(tmp_path / "sweep.txt", LENGTHS, BIASES)


def test_reader_fails_on_cut_output(tmp_path):
    print("reading a sweep cut off in the middle of a line")
    text = (CASES / "sweep_n_tt.txt").read_text()
    (tmp_path / "sweep.txt").write_text(text[: len(text) // 2 + 7])
    with pytest.raises(IllrailError, match="middle of a line"):
        tables.read_sweep(tmp_path / "sweep.txt", LENGTHS, BIASES)


def test_reader_fails_on_short_sweep(tmp_path):
    print("reading a sweep that stops on a whole line before its end")
    lines = (CASES / "sweep_n_tt.txt").read_text().splitlines()
    (tmp_path / "sweep.txt").write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(IllrailError, match="stops at"):
        tables.read_sweep(tmp_path / "sweep.txt", LENGTHS, BIASES)


def test_reader_fails_on_other_columns(tmp_path):
    print("reading a sweep with one more length than it holds")
    shutil.copy(CASES / "sweep_n_tt.txt", tmp_path / "sweep.txt")
    with pytest.raises(IllrailError, match="header"):
        tables.read_sweep(tmp_path / "sweep.txt", (10.0, 20.0), BIASES)


def test_gm_id_against_finite_difference():
    print("gm/ID at one bias point against the sweep's own slope")
    vgs, table = tables.read_sweep(CASES / "sweep_n_tt.txt", LENGTHS, BIASES)
    current, gm = table["id"][0, 0], table["gm"][0, 0]
    k = int(np.argmin(abs(vgs - 0.8)))
    slope = (current[k + 1] - current[k - 1]) / (vgs[k + 1] - vgs[k - 1])
    by_hand = slope / current[k]
    print(f"VGS = {vgs[k]:.2f} V: model {gm[k] / current[k]:.3f} S/A, finite difference {by_hand:.3f} S/A")
    assert gm[k] / current[k] == pytest.approx(by_hand, rel=0.02)


def test_table_lookup_matches_the_point(project):
    print("looking up gm/ID at a current density that lies on a sweep point")
    table = tables.Table.load(project / "build" / "tables" / "sky130", "n", "tt")
    k = int(np.argmin(abs(table.vgs - 0.8)))
    density = table.density(10.0)[k]
    expected = table.curve("gm", 10.0)[k] / table.curve("id", 10.0)[k]
    assert table.at_density("gm_id", density, 10.0) == pytest.approx(expected, rel=1e-6)
    assert table.at_density("vgs", density, 10.0) == pytest.approx(table.vgs[k], abs=1e-6)


def test_garbled_table_fails(project):
    print("loading a device table that is cut short")
    path = project / "build" / "tables" / "sky130" / "n_tt.json"
    path.write_text(path.read_text()[:500])
    with pytest.raises(IllrailError, match="garbled"):
        tables.Table.load(path.parent, "n", "tt")


def test_missing_table_fails(project):
    print("loading a corner with no table")
    with pytest.raises(IllrailError, match="run 'illrail tables' first"):
        tables.Table.load(project / "build" / "tables" / "sky130", "n", "ss_cold")


def test_unknown_kit_fails():
    print("asking for a kit that does not exist")
    with pytest.raises(IllrailError, match="kit 'nokit' is not supported"):
        kits.get("nokit")


def test_limits_corners_are_read_not_retyped(project):
    print("reading the corners of the limits file")
    corners = kits.corners(kits.get("sky130"), project)
    assert [corner.name for corner in corners] == ["tt"]
    (project / "signoff" / "rrcomp_sky130.limits.toml").write_text("kit = [")
    with pytest.raises(IllrailError, match="cannot be read"):
        kits.corners(kits.get("sky130"), project)


def test_width_sweep_read_and_refused(tmp_path):
    print("width sweep output that is complete, then garbled, short or cut at the wrong gate voltage")
    widths, lengths = (1.0, 4.0), (10.0,)
    gates = np.round(np.arange(0, 3.301, 0.01), 6)
    rows = [f"{gate:g} {gate:g} {1e-6 * gate:g} {gate:g} {4e-6 * gate:g}" for gate in gates]
    path = tmp_path / "widths.txt"
    path.write_text("v-sweep id_0_0 id_1_0\n" + "\n".join(f"{gate:g} {1e-6 * gate:g} {4e-6 * gate:g}" for gate in gates) + "\n")
    found, currents = tables.read_width_sweep(path, widths, lengths)
    assert currents.shape == (2, 1, len(gates))
    assert currents[1, 0, -1] == pytest.approx(4e-6 * 3.3)
    path.write_text("v-sweep id_0_0\n" + "\n".join(rows[:20]) + "\n")
    with pytest.raises(IllrailError, match="header"):
        tables.read_width_sweep(path, widths, lengths)
    path.write_text("v-sweep id_0_0 id_1_0\n" + "\n".join(f"{gate:g} x {gate:g}" for gate in gates) + "\n")
    with pytest.raises(IllrailError, match="not numeric"):
        tables.read_width_sweep(path, widths, lengths)
    path.write_text("v-sweep id_0_0 id_1_0\n" + "\n".join(f"{gate:g} 1 1" for gate in gates[:200]) + "\n")
    with pytest.raises(IllrailError, match="stops at"):
        tables.read_width_sweep(path, widths, lengths)
    with pytest.raises(IllrailError, match="not found"):
        tables.read_width_sweep(tmp_path / "none.txt", widths, lengths)


def test_table_without_width_sweep_is_refused(tmp_path):
    print("a device table from before the width sweep must be rebuilt, not read")
    data = json.loads((CASES / "tables" / "n_tt.json").read_text())
    del data["width_id"]
    with pytest.raises(IllrailError, match="illrail tables --force"):
        tables.Table(data, "old table")


CROSSING = ('\n[[corner]]\nname = "fs_low_supply"\nprocess = "fs"\nvdd = 3.0\ntemp = -20\n'
            'res = "high"\ncap = "high"\n')


def corner_file(project, text, include=True):
    path = project / "signoff" / "extra.toml"
    head = 'include = "signoff/rrcomp_sky130.limits.toml"\n' if include else ""
    path.write_text(head + text)
    return "signoff/extra.toml"


def test_extra_corners_read(project):
    print("reading one extra corner from a file that includes the limits")
    found = kits.extra_corners(kits.get("sky130"), corner_file(project, CROSSING), project)
    assert found == [kits.Corner("fs_low_supply", "fs", -20.0, 3.0, "high", "high")]


def test_extra_corners_need_entries(project):
    print("a corner file with no [[corner]] entries")
    with pytest.raises(IllrailError, match=r"has no \[\[corner\]\] entries"):
        kits.extra_corners(kits.get("sky130"), corner_file(project, '[library]\ncells = ["rrcomp"]\n'), project)


@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp"])
def test_extra_corner_lacking_a_key(project, key):
    print(f"an extra corner without its {key}")
    text = "\n".join(line for line in CROSSING.splitlines() if not line.startswith(f"{key} ="))
    with pytest.raises(IllrailError, match=f"lacks the key '{key}'"):
        kits.extra_corners(kits.get("sky130"), corner_file(project, text), project)


def test_extra_corners_of_another_kit(project):
    print("a corner file for the kit nokit")
    with pytest.raises(IllrailError, match="is for kit 'nokit', not 'sky130'"):
        kits.extra_corners(kits.get("sky130"), corner_file(project, 'kit = "nokit"\n' + CROSSING, include=False), project)


def test_extra_corners_with_two_kits_or_a_bad_include(project):
    print("a corner file that names nokit while its included limits name sky130, and an include that is a number")
    kit = kits.get("sky130")
    with pytest.raises(IllrailError, match="name several kits: nokit, sky130"):
        kits.extra_corners(kit, corner_file(project, 'kit = "nokit"\n' + CROSSING), project)
    with pytest.raises(IllrailError, match="include must name a file"):
        kits.extra_corners(kit, corner_file(project, 'include = 3\n' + CROSSING, include=False), project)


def test_extra_corners_missing_garbled_or_clashing(project):
    print("a corner file that is missing, garbled, names a locked corner or gives a corner twice")
    kit = kits.get("sky130")
    with pytest.raises(IllrailError, match="not found"):
        kits.extra_corners(kit, "signoff/none.toml", project)
    with pytest.raises(IllrailError, match="cannot be read"):
        kits.extra_corners(kit, corner_file(project, "[[corner]\n"), project)
    with pytest.raises(IllrailError, match="names no kit"):
        kits.extra_corners(kit, corner_file(project, CROSSING, include=False), project)
    with pytest.raises(IllrailError, match="corner tt is already a corner"):
        kits.extra_corners(kit, corner_file(project, CROSSING.replace("fs_low_supply", "tt")), project)
    with pytest.raises(IllrailError, match="more than once"):
        kits.extra_corners(kit, corner_file(project, CROSSING + CROSSING), project)
    with pytest.raises(IllrailError, match="cannot be used"):
        kits.extra_corners(kit, corner_file(project, CROSSING.replace('cap = "high"', 'cap = "worst"')), project)


def test_sweep_stops_at_the_corner_supply():
    print("gate sweeps at a 3.0 V corner and at the locked 3.3 V")
    kit = kits.get("sky130")
    low = kits.Corner("fs_low_supply", "fs", -20.0, 3.0)
    locked = kits.Corner("tt", "tt", 27.0, 3.3)
    assert "dc vg 0 3 0.01" in tables.sweep_deck(kit, kit.device("n"), low)
    assert "dc vg 0 -3 -0.01" in tables.width_deck(kit, kit.device("p"), low)
    assert "dc vg 0 3.3 0.01" in tables.sweep_deck(kit, kit.device("n"), locked)
    assert "dc vg 0 -3.3 -0.01" in tables.width_deck(kit, kit.device("p"), locked)


def test_build_sweeps_the_extra_corner_only(project, monkeypatch):
    print("building tables with one extra corner, the locked tt table already in place")
    kit = kits.get("sky130")
    swept = []

    def sweep(kit, device, corner, folder):
        swept.append((device.polarity, corner.name, corner.vdd))
        return {"corner": corner.name}

    monkeypatch.setattr(tables, "build_one", sweep)
    folder = project / "build" / "tables" / "sky130"
    locked = (folder / "n_tt.json").read_bytes()
    extra = kits.extra_corners(kit, corner_file(project, CROSSING), project)
    tables.build(kit, project, extra=extra)
    assert sorted(swept) == [("n", "fs_low_supply", 3.0), ("p", "fs_low_supply", 3.0)]
    assert json.loads((folder / "p_fs_low_supply.json").read_text()) == {"corner": "fs_low_supply"}
    assert (folder / "n_tt.json").read_bytes() == locked


def test_tables_command_refuses_another_kit(project, monkeypatch, capsys):
    print("illrail tables --corners with a file for the kit nokit, before any sweep")
    from illrail import cli
    monkeypatch.setattr(tables, "build_one", lambda *args: pytest.fail("a sweep ran"))
    name = corner_file(project, 'kit = "nokit"\n' + CROSSING, include=False)
    assert cli.main(["tables", "--kit", "sky130", "--root", str(project), "--corners", name]) == 1
    assert "is for kit 'nokit'" in capsys.readouterr().err
