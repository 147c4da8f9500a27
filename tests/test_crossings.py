# Corner-crossing script readers

import importlib.util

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
