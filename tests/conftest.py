# Shared test set-up

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def make_project(tmp_path):
    print("setting up a project copy with typical-corner tables")
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "limits_tt.toml", tmp_path / "signoff" / "rrcomp_sky130.limits.toml")
    shutil.copytree(CASES / "tables", tmp_path / "build" / "tables" / "sky130")
    (tmp_path / "designs" / "sky130").mkdir(parents=True)
    shutil.copy(ROOT / "designs" / "sky130" / "rrcomp.targets.toml", tmp_path / "designs" / "sky130")
    shutil.copy(ROOT / "designs" / "sky130" / "kicks.toml", tmp_path / "designs" / "sky130")
    return tmp_path


@pytest.fixture
def project(tmp_path):
    """A project folder with the typical-corner tables, targets and measured ratio."""
    return make_project(tmp_path)


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))


def run_bench(name, cells, folder):
    """Run one testbench at tt on the committed netlists, with the kit's models in place of signoff's header."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = (ROOT / "benches" / f"{name}.sp").read_text().replace("../cells/", f"{ROOT}/cells/")
    title, body = deck.split("\n", 1)
    includes = "".join(f".include {ROOT}/cells/sky130/{cell}.spice\n" for cell in cells)
    (Path(folder) / "run.sp").write_text(f"{title}\n.lib {models} tt\n{includes}{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]


def load_script(name):
    """A script of benches/review as a module, for tests of its readers."""
    path = ROOT / "benches" / "review" / f"{name}.py"
    assert path.exists(), f"{path} is missing"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
