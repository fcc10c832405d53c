from pathlib import Path

import numpy as np
import pytest

from echtap import netlist
from echtap.table import TableError, read_table

CASES = Path(__file__).parent / "cases"


def test_table_columns_by_name():
    columns = read_table(CASES / "gain_table.txt", ("frequency", "s21_db"))
    assert columns["s21_db"].tolist() == [1.0, 2.0]
    assert columns["frequency"][1] == 0.9e9


def test_table_refuses_missing_garbled_and_short_files(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text(" time v(a)\n 0 1\n 1e-9 nan?\n")
    with pytest.raises(TableError):
        read_table(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(TableError):
        read_table(tmp_path / "short.txt")
    (tmp_path / "headless.txt").write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(TableError):
        read_table(tmp_path / "headless.txt")
    with pytest.raises(TableError):
        read_table(CASES / "gain_table.txt", ("frequency", "s11_db"))


def test_devices_are_found_through_the_hierarchy():
    found = dict(netlist.devices([CASES / "two_npn.spice"], "npn13g2"))
    assert found == {"xdut.xq1": ["vdd", "in1", "o", "0"], "xdut.xq2": ["vdd", "in2", "xdut.mid", "0"],
                     "xq3": ["vdd", "o", "0", "0"]}


def test_raw_vectors_and_highest_vce(tmp_path):
    data = netlist.read_raw(CASES / "two_npn.raw")
    assert list(data["xdut.mid"]) == [0.2, 0.6, 0.1]
    vce = [np.max(np.asarray(data["vdd"]) - np.asarray(data[e])) for e in ("o", "xdut.mid")]
    assert vce == pytest.approx([1.5, 1.7])


def test_raw_refuses_a_cut_file(tmp_path):
    text = (CASES / "two_npn.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: text.rindex("1.7e+00")])
    with pytest.raises(netlist.NetlistError):
        netlist.read_raw(tmp_path / "cut.raw")
