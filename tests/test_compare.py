# Schematic against extracted tables

import pytest

from illrail import compare

HEADER = "row,where,value,unit,netlist\n"
LIMITS = """[[spec]]
name = "gm_variation"
max = 20

[[spec]]
name = "psrr_10k"
min = 50
"""
MAIN = """include = "signoff/rrcomp_sky130.limits.toml"

[[spec]]
name = "startup_mismatch"
max = 5

[[spec]]
name = "psrr_10k_mismatch"
min = 50
"""
SCHEMATIC = """gm_variation,tt,5.2883,%,schematic
psrr_10k,tt vcm=0.5,96.61,dB,schematic
gm_variation,ss_hot,3.6327,%,schematic
psrr_10k,ss_hot vcm=0.5,99.48,dB,schematic
"""
EXTRACTED = """gm_variation,tt,5.5012,%,layout
psrr_10k,tt vcm=0.5,95.2,dB,layout
gm_variation,ss_hot,3.6327,%,layout
psrr_10k,ss_hot vcm=0.5,99.5,dB,layout
"""


@pytest.fixture
def root(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "rrcomp_sky130.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "rrcomp_sky130.toml").write_text(MAIN)
    return tmp_path


def say(capsys, text):
    with capsys.disabled():
        print(text)


def run(root, schematic, extracted, rows, capsys):
    output = root / "compare.rst"
    code = compare.main(["--schematic", str(schematic), "--extracted", str(extracted), "--rows", rows,
                         "--root", str(root), "--output", str(output)])
    return code, output, capsys.readouterr()


def test_difference_is_extracted_less_schematic(root, capsys):
    say(capsys, "gm_variation 5.2883 -> 5.5012 % and psrr_10k 96.61 -> 95.2 dB at tt")
    (root / "schematic.csv").write_text(HEADER + SCHEMATIC)
    (root / "extracted.csv").write_text(HEADER + EXTRACTED)
    code, output, printed = run(root, root / "schematic.csv", root / "extracted.csv", "gm_variation,psrr_10k", capsys)
    assert code == 0, printed.err
    text = output.read_text()
    assert text.index(".. list-table:: tt") < text.index(".. list-table:: ss_hot")
    assert "     - 5.288\n     - 5.501\n     - +0.2129\n" in text
    assert "     - 96.61\n     - 95.2\n     - -1.41\n" in text
    assert "``gm_variation`` changes most at tt, by +0.2129 %" in text
    assert "``psrr_10k`` changes most at tt vcm=0.5, by -1.41 dB" in text
    assert not (root / "compare.rst.tmp").exists()


def test_one_file_holding_both_netlists(root, capsys):
    say(capsys, "both netlists in one values.csv")
    (root / "values.csv").write_text(HEADER + SCHEMATIC + EXTRACTED)
    code, output, printed = run(root, root / "values.csv", root / "values.csv", "psrr_10k", capsys)
    assert code == 0, printed.err
    assert "     - -1.41\n" in output.read_text()


@pytest.mark.parametrize("order", [(0.12, 0.31), (0.31, 0.12)])
def test_worst_sample_of_a_max_row_is_the_greatest(root, order):
    print("startup_mismatch samples", order)
    lines = "".join(f"startup_mismatch,tt ramp=1e-06 sample {number},{value},%,{netlist}\n"
                    for netlist, shift in (("schematic", 0.0), ("layout", 0.01))
                    for number, value in enumerate((order[0] + shift, order[1] + shift), start=1))
    (root / "values.csv").write_text(HEADER + lines)
    limits = compare.read_limits("signoff/rrcomp_sky130.toml", root)
    [line] = compare.compare(root / "values.csv", root / "values.csv", ["startup_mismatch"], limits)
    assert line.conditions == "ramp=1e-06" and line.schematic.samples == 2
    assert line.schematic.value == pytest.approx(0.31)
    assert line.extracted.value == pytest.approx(0.32)
    assert line.difference == pytest.approx(0.01)


@pytest.mark.parametrize("order", [(78.26, 73.07), (73.07, 78.26)])
def test_worst_sample_of_a_min_row_is_the_least(root, order):
    print("psrr_10k_mismatch samples", order)
    lines = "".join(f"psrr_10k_mismatch,tt vcm=1.65 sample={number},{value},dB,{netlist}\n"
                    for netlist in ("schematic", "layout")
                    for number, value in enumerate(order, start=1))
    (root / "values.csv").write_text(HEADER + lines)
    limits = compare.read_limits("signoff/rrcomp_sky130.toml", root)
    [line] = compare.compare(root / "values.csv", root / "values.csv", ["psrr_10k_mismatch"], limits)
    assert line.schematic.value == pytest.approx(73.07)
    assert line.schematic.sample == str(order.index(73.07) + 1)
    assert line.difference == 0


@pytest.mark.parametrize("case, extracted, rows, message", [
    ("missing file", None, "gm_variation", "no values file at"),
    ("garbled line", EXTRACTED.replace("95.2", "95.2 dB"), "psrr_10k", "line 3 holds the value '95.2 dB'"),
    ("short line", EXTRACTED + "gm_variation,tt_hot\n", "gm_variation", "line 6 has 2 fields, not 5"),
    ("where missing", EXTRACTED.replace("psrr_10k,ss_hot", "psrr_10k,ss_cold"), "psrr_10k",
     "psrr_10k at 'ss_hot vcm=0.5' is on the schematic netlist but not on the extracted"),
    ("row missing", EXTRACTED.replace("psrr_10k", "psrr_100k"), "gm_variation,psrr_10k",
     "holds no layout figure for psrr_10k"),
    ("unknown row", EXTRACTED, "gm_variation,gm_varation", "no [[spec]] row named gm_varation"),
])
def test_failures_write_nothing(root, capsys, case, extracted, rows, message):
    say(capsys, f"{case}: expecting '{message}'")
    (root / "schematic.csv").write_text(HEADER + SCHEMATIC)
    if extracted is not None:
        (root / "extracted.csv").write_text(HEADER + extracted)
    code, output, printed = run(root, root / "schematic.csv", root / "extracted.csv", rows, capsys)
    assert code == 1
    assert message in printed.err
    assert printed.err.startswith("compare: ") and printed.err.count("\n") == 1
    assert not output.exists() and not (root / "compare.rst.tmp").exists()
