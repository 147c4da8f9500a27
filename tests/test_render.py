# Layout picture script

import functools
import os
import struct
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "render.py"

# A 10 x 4 um met1 plate with one label, written with klayout.db
SMALL_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("plate")
cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 10, 4))
cell.shapes(layout.layer(68, 5)).insert(db.DText("vss", db.DTrans(5, 2)))
layout.write(sys.argv[1])
"""

# A layout with no cell at all
EMPTY_GDS = "import sys, klayout.db as db; db.Layout().write(sys.argv[1])"


@functools.cache
def klayout_python():
    """The interpreter named by PYTHON_EXE, which must import klayout."""
    name = os.environ.get("PYTHON_EXE")
    if not name:
        pytest.fail("PYTHON_EXE is not set, so the picture script cannot be run")
    try:
        check = subprocess.run([name, "-c", "import klayout.db, klayout.lay"], capture_output=True, text=True, timeout=60)
    except OSError as error:
        pytest.fail(f"PYTHON_EXE={name} cannot be started ({error})")
    if check.returncode != 0:
        pytest.fail(f"PYTHON_EXE={name} cannot import klayout: {check.stderr.strip()[-300:]}")
    return name


def render(python_exe, *arguments):
    return subprocess.run([python_exe, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=120)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n" and header[12:16] == b"IHDR", f"{path} is not a PNG"
    return struct.unpack(">II", header[16:24])


@pytest.mark.parametrize("case, message", [
    ("missing", "does not exist"),
    ("garbled", "cannot read"),
    ("empty", "holds no top cell"),
])
def test_bad_gds_fails_and_writes_nothing(tmp_path, case, message):
    python_exe = klayout_python()
    gds = tmp_path / f"{case}.gds"
    if case == "garbled":
        gds.write_text("this is a text file, not a stream\n")
    elif case == "empty":
        subprocess.run([python_exe, "-c", EMPTY_GDS, str(gds)], check=True, timeout=60)
    before = sorted(tmp_path.iterdir())
    print(f"rendering the {case} GDS")

    done = render(python_exe, gds, tmp_path / "out.png")

    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert done.stderr.startswith("render: ") and len(done.stderr.strip().splitlines()) == 1
    assert message in done.stderr
    assert sorted(tmp_path.iterdir()) == before


def test_small_cell_renders_at_the_asked_width(tmp_path):
    python_exe = klayout_python()
    gds = tmp_path / "plate.gds"
    png = tmp_path / "plate.png"
    subprocess.run([python_exe, "-c", SMALL_GDS, str(gds)], check=True, timeout=60)
    print("rendering a 10 x 4 um plate at 400 px")

    done = render(python_exe, gds, png, "--width", 400)

    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr
    assert png_size(png) == (400, 160)
    assert done.stdout.strip() == f"render: wrote {png}, 400 x 160 px, cell plate 10.00 x 4.00 um"
