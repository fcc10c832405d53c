from pathlib import Path

import numpy as np
import pytest

from echtap import netlist

CASES = Path(__file__).parent / "cases"


# raw files

def test_binary_raw_made_by_ngspice():
    data = netlist.read_raw(CASES / "divider.raw")
    assert set(data) == {"time", "a", "i(v1)", "x1.mid"}
    assert len(data["time"]) == 21 and data["time"][-1] == pytest.approx(1e-6)
    assert np.all(np.diff(data["time"]) > 0)
    assert data["a"] == pytest.approx(data["time"] * 1e6, abs=1e-9)
    assert data["x1.mid"] == pytest.approx(data["a"] / 2, abs=1e-9)
    assert data["i(v1)"] == pytest.approx(-data["a"] / 2e3, abs=1e-12)


def test_binary_and_ascii_raw_agree():
    binary, ascii_ = netlist.read_raw(CASES / "divider.raw"), netlist.read_raw(CASES / "divider_ascii.raw")
    assert set(binary) == set(ascii_)
    for name in binary:
        assert binary[name] == pytest.approx(ascii_[name], rel=1e-6, abs=1e-15)


def test_truncated_binary_raw_fails(tmp_path):
    blob = (CASES / "divider.raw").read_bytes()
    for cut in (1, 8, 8 * 4):
        (tmp_path / "cut.raw").write_bytes(blob[:-cut])
        with pytest.raises(netlist.NetlistError):
            netlist.read_raw(tmp_path / "cut.raw")
    (tmp_path / "long.raw").write_bytes(blob + bytes(8))
    with pytest.raises(netlist.NetlistError):
        netlist.read_raw(tmp_path / "long.raw")


def test_garbled_raw_fails(tmp_path):
    blob = (CASES / "divider.raw").read_bytes()
    cases = [blob.replace(b"No. Points: 21", b"No. Points: 22"), blob.replace(b"No. Variables: 4", b"No. Variables: 5"),
             blob.replace(b"Flags: real", b"Flags: complex"), blob.replace(b"Variables:\n", b"Vars:\n"), b"", b"Binary:\n"]
    for number, case in enumerate(cases):
        (tmp_path / f"bad{number}.raw").write_bytes(case)
        with pytest.raises(netlist.NetlistError):
            netlist.read_raw(tmp_path / f"bad{number}.raw")
    text = (CASES / "divider_ascii.raw").read_text()
    (tmp_path / "ascii.raw").write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read_raw(tmp_path / "ascii.raw")
    (tmp_path / "nan.raw").write_text(text.replace("0.000000000000000e+00", "nan", 2))
    with pytest.raises(netlist.NetlistError):
        netlist.read_raw(tmp_path / "nan.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        netlist.read_raw(tmp_path / "none.raw")


# device lists and the record includes

def write_chain(folder):
    """A run deck that includes its cells and a model library, with npn13G2 at the top, in a cell
    and in a cell's cell."""
    (folder / "cells.spice").write_text(
        "* cells\n.subckt inner c e vss\nxqi c c e vss npn13G2 Nx=1\n.ends inner\n"
        ".subckt outer top bottom vss\nxqo top mid bottom vss npn13G2 Nx=2\nxin top\n+ mid vss inner\n.ends outer\n")
    (folder / "run.sp").write_text(
        "title\n.include /nowhere/models.lib\n.include cells.spice\nxq1 vdd b 0 0 npn13G2 Nx=1\nxdut vdd out 0 outer\n"
        ".control\nxq9 this is no card\n.endc\n.end\n")


def test_devices_follow_includes_and_hierarchy(tmp_path):
    write_chain(tmp_path)
    found = dict(netlist.devices([tmp_path / "run.sp"], "npn13g2"))
    assert found == {"xq1": ["vdd", "b", "0", "0"], "xdut.xqo": ["vdd", "xdut.mid", "out", "0"],
                     "xdut.xin.xqi": ["vdd", "vdd", "xdut.mid", "0"]}
    assert netlist.collector_emitter_nets(found.items()) == ["out", "vdd", "xdut.mid"]


def test_devices_fail_on_a_missing_include(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices([tmp_path / "run.sp"], "npn13g2")


def test_record_includes_save_every_collector_and_emitter(tmp_path):
    write_chain(tmp_path)
    assert netlist.main(["record", str(tmp_path / "inc"), str(tmp_path / "run.sp")]) == 0
    saves = (tmp_path / "inc" / "npn_nets.inc").read_text()
    assert [line for line in saves.splitlines() if line.startswith(".save")] == [".save v(out) v(vdd) v(xdut.mid)"]
    record = (tmp_path / "inc" / "npn_record.inc").read_text().splitlines()
    assert record[-3:] == ["set filetype=binary", "write npn.raw v(out) v(vdd) v(xdut.mid)", ".endc"]
    (tmp_path / "empty.sp").write_text("title\nr1 a 0 1k\n.end\n")
    assert netlist.main(["record", str(tmp_path / "inc"), str(tmp_path / "empty.sp")]) == 1
    assert netlist.main(["record", str(tmp_path / "inc")]) == 2
