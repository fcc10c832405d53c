from pathlib import Path

import numpy as np
import pytest

from echtap import netlist, post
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
    assert data["xdut.mid"] == [0.2, 0.6, 0.1]
    vce = [np.max(np.asarray(data["vdd"]) - np.asarray(data[e])) for e in ("o", "xdut.mid")]
    assert vce == pytest.approx([1.5, 1.7])


def test_raw_refuses_a_cut_file(tmp_path):
    text = (CASES / "two_npn.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: text.rindex("1.7e+00")])
    with pytest.raises(netlist.NetlistError):
        netlist.read_raw(tmp_path / "cut.raw")


def test_post_fails_on_an_empty_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in post.BENCHES:
        assert post.main([bench]) == 1
    assert post.main(["nobench"]) == 2


def test_post_prints_gain_figures(tmp_path, monkeypatch, capsys):
    vctrl = np.round(np.arange(0.2, 1.2001, 0.02), 6)
    rows = [" frequency s21_db vctrl_v"]
    for v in vctrl:
        for frequency in np.arange(0.8e9, 2.71e9, 0.1e9):
            rows.append(f" {frequency:.8e} {14 - 30 * (v - 0.2) - frequency / 1e9:.8e} {v:.8e}")
    (tmp_path / "gain.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gain"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["max_db"]) == pytest.approx(14 - 2.7, abs=1e-3)
    assert float(printed["min_db"]) == pytest.approx(14 - 30 - 2.7, abs=1e-3)
    assert float(printed["law_error_db"]) < 1e-3


def write_levelled_record(folder, name, final_dbm, carrier=0.9e9, step=0.8e-6):
    """A carrier whose level sits at -10 dBm, jumps to +6 dBm at the step and decays in dB to final_dbm."""
    time = np.arange(0, 2e-6, 1 / carrier / 24)
    after = np.clip(time - step, 0, None)
    level_dbm = np.where(time < step, -10.0, final_dbm + (6.0 - final_dbm) * np.exp(-after / 0.1e-6))
    peak = np.sqrt(2 * 100 * 1e-3 * 10 ** (level_dbm / 10))
    vout = peak * np.sin(2 * np.pi * carrier * time)
    mark = (time >= step).astype(float)
    rows = [" time vout mark v(carrier) v(vctrl)"]
    rows += [f" {t:.12e} {v:.9e} {m:.1f} {carrier:.6e} 0.5" for t, v, m in zip(time, vout, mark)]
    (folder / name).write_text("\n".join(rows) + "\n")


def test_post_settle_of_a_known_record(tmp_path, monkeypatch, capsys):
    write_levelled_record(tmp_path, "settle.txt", -10.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["settle"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["time_us"]) == pytest.approx(0.1 * np.log(16.0), abs=0.01)
    assert float(printed["final_dbm"]) == pytest.approx(-10.0, abs=0.05)


def test_post_settle_fails_when_the_loop_never_levels(tmp_path, monkeypatch):
    write_levelled_record(tmp_path, "settle.txt", -6.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["settle"]) == 1


def test_post_level_refuses_a_record_with_two_carriers(tmp_path, monkeypatch):
    write_levelled_record(tmp_path, "settle.txt", -10.0)
    text = (tmp_path / "settle.txt").read_text().splitlines()
    text[-1] = text[-1].replace("9.000000e+08", "1.900000e+09")
    (tmp_path / "settle.txt").write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["settle"]) == 1
