# Layout scripts and probed labels

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from illrail import probes
from illrail.errors import IllrailError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RRGM_BENCHES = ["gm", "slew", "reference", "psrr", "startup"]


def rrgm_ports():
    design = json.loads((ROOT / "designs" / "sky130" / "rrcomp.json").read_text())
    return design["rrgm"]["ports"]


def draw(tmp_path, change):
    """Run layout/rrgm.tcl in a copy of the project whose design file 'change' edits."""
    assert shutil.which("magic"), "magic is needed for this test"
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("*.py", "__pycache__"))
    (tmp_path / "designs" / "sky130").mkdir(parents=True)
    design = json.loads((ROOT / "designs" / "sky130" / "rrcomp.json").read_text())
    change(design)
    (tmp_path / "designs" / "sky130" / "rrcomp.json").write_text(json.dumps(design))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tmp_path / "layout" / "rrgm.tcl")],
                          capture_output=True, text=True, timeout=300, cwd=tmp_path)
    return done, tmp_path / "build" / "gds" / "rrgm.gds"


def off_grid(design):
    design["rrgm"]["devices"]["mirror"]["w"] = 2.035


def fifth_copy(design):
    instances = design["rrgm"]["instances"]
    copy = dict(next(item for item in instances if item["name"] == "MR2_4"), name="MR2_5")
    instances.append(copy)


def two_units(design):
    design["rrgm"]["devices"]["cascode_n"]["units"] = 2


def no_split(design):
    design["rrgm"]["devices"]["bias2_top"]["w"] = 90.01


def as_committed(design):
    pass


@pytest.mark.parametrize("change, message", [
    (off_grid, "MSN1 is 2.035 um wide per finger, off the 10 nm grid"),
    (fifth_copy, "the layout draws no MR2_5"),
    (two_units, "MCN1 has 2 units"),
    (no_split, "MB4 of 90.01 um splits into no fingers of at most 25 um on the 10 nm grid"),
    (as_committed, "build/gds/rrin.gds is missing"),
])
def test_layout_refuses_what_it_cannot_draw(tmp_path, change, message):
    print(f"drawing rrgm from a design changed by {change.__name__}")
    done, gds = draw(tmp_path, change)
    assert done.returncode != 0
    assert message in done.stderr, done.stderr + done.stdout
    assert not gds.exists()


def test_every_probed_net_is_labelled():
    print("checking the nets that rrgm's testbenches probe against layout/rrgm.tcl")
    decks = [ROOT / "benches" / f"{name}.sp" for name in RRGM_BENCHES]
    assert all(probes.probed_nets(deck, "rrgm") is not None for deck in decks)
    assert probes.unlabelled(decks, ROOT / "layout" / "rrgm.tcl", "rrgm", rrgm_ports()) == {}


def test_every_rrgm_bench_is_checked():
    print("checking that the list of rrgm testbenches is whole")
    holding = sorted(deck.stem for deck in (ROOT / "benches").glob("*.sp")
                     if probes.probed_nets(deck, "rrgm") is not None)
    assert holding == sorted(RRGM_BENCHES)


def test_unlabelled_probe_fails():
    print("checking a testbench that probes the unlabelled start-up node")
    deck = CASES / "probes" / "unlabelled.sp"
    misses = probes.unlabelled([deck], ROOT / "layout" / "rrgm.tcl", "rrgm", rrgm_ports())
    assert misses == {str(deck): ["su"]}
    assert probes.main(["--cell", "rrgm", "--script", str(ROOT / "layout" / "rrgm.tcl"),
                        "--ports", ",".join(rrgm_ports()), str(deck)]) == 1


def test_script_without_label_list_fails(tmp_path):
    print("checking a layout script with no label list")
    script = tmp_path / "bare.tcl"
    script.write_text("# Bare layout\nputs hello\n")
    with pytest.raises(IllrailError, match="exactly one 'set labelled"):
        probes.labelled_nets(script)


def test_missing_deck_fails(tmp_path):
    print("checking a missing testbench")
    with pytest.raises(IllrailError, match="cannot read testbench"):
        probes.unlabelled([tmp_path / "none.sp"], ROOT / "layout" / "rrgm.tcl", "rrgm", rrgm_ports())
