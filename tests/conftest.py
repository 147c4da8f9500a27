# Shared test set-up

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def project(tmp_path):
    """A project folder with the typical-corner tables, targets and measured ratio."""
    print("setting up a project copy with typical-corner tables")
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "limits_tt.toml", tmp_path / "signoff" / "rrcomp_sky130.limits.toml")
    shutil.copytree(CASES / "tables", tmp_path / "build" / "tables" / "sky130")
    (tmp_path / "designs" / "sky130").mkdir(parents=True)
    shutil.copy(ROOT / "designs" / "sky130" / "rrcomp.targets.toml", tmp_path / "designs" / "sky130")
    return tmp_path


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))
