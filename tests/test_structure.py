# Import direction of the tool's modules

import re
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "illrail"
BLOCKS = ("rrin", "rrgm", "rrcomp")
BENEATH = ("devices", "decaps", "tables", "kit", "ratio", "errors", "ngspice", "benches", "views", "resistors", "trims")
IMPORT = re.compile(r"^\s*from illrail(?:\.(\w+))? import (\([^)]*\)|[\w, ]+)", re.M)


def import_graph(folder):
    """Each module of a package folder with the modules of the package that it imports."""
    modules = {path.stem for path in folder.glob("*.py")}
    if not modules:
        raise FileNotFoundError(f"no modules in {folder}")
    graph = {}
    for path in sorted(folder.glob("*.py")):
        found = set()
        for module, names in IMPORT.findall(path.read_text()):
            if module:
                found.add(module)
            else:
                found |= {name.split(" as ")[0].strip() for name in names.strip("()").split(",") if name.strip()}
        graph[path.stem] = sorted(name for name in found if name in modules and name != path.stem)
    return graph


def cycle(graph):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for target in graph.get(module, []):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in graph:
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_package_has_no_import_cycle():
    print("checking the import graph of", PACKAGE)
    assert cycle(import_graph(PACKAGE)) is None


def test_blocks_and_helpers_import_only_downward():
    graph = import_graph(PACKAGE)
    for module in BLOCKS + BENEATH:
        assert "sizing" not in graph[module], f"{module} imports the sizing driver"
    for module in BENEATH:
        assert not set(graph[module]) & set(BLOCKS), f"{module} imports a block"
    assert "rrcomp" not in graph["rrgm"] and "rrgm" not in graph["rrin"]


def test_planted_cycle_is_found(tmp_path):
    (tmp_path / "sizing.py").write_text("from illrail import rrin\n")
    (tmp_path / "rrin.py").write_text("from illrail.devices import snap\n")
    (tmp_path / "devices.py").write_text("from illrail.sizing import size\n")
    found = cycle(import_graph(tmp_path))
    assert found is not None and set(found) == {"sizing", "rrin", "devices"}


def test_grouped_import_is_read(tmp_path):
    (tmp_path / "a.py").write_text("from illrail import (b,\n    c)\n")
    (tmp_path / "b.py").write_text("")
    (tmp_path / "c.py").write_text("from illrail import a as first\n")
    assert import_graph(tmp_path)["a"] == ["b", "c"]
    assert cycle(import_graph(tmp_path)) == ["a", "c", "a"]


def test_missing_package_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no modules"):
        import_graph(tmp_path / "absent")
