from pathlib import Path

import pytest

from echtap import results

CASES = Path(__file__).parent / "cases"


def test_worst_and_typical_on_both_sides():
    table = {row[0]: row for row in results.rows(CASES / "values.csv", [CASES / "limits.toml"])}
    # a minimum picks the lowest value, a maximum the highest, whatever their order in the file
    assert table["gain_max"][3:6] == (13.5, 11.5, "slow_cold")
    assert table["vce"][3:6] == (1.2, 1.6, "fast_hot")
    assert table["gain_max"][7] == "missed" and table["law"][7] == "met"
    assert table["law"][3] == 0.9 and table["law"][6] == 2
    assert table["model"][7] == "not measured"


def test_readme_table_replaced_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{results.BEGIN}\nplaceholder table\n{results.END}\n\nrest\n")
    assert results.main([str(CASES / "values.csv"), str(CASES / "limits.toml"), str(readme)]) == 0
    text = readme.read_text()
    assert "placeholder table" not in text and "| vce | at most 1.5 | V | 1.2 | 1.6 | fast_hot | 3 | missed |" in text
    assert text.endswith("rest\n")
    assert "simulated from the schematic netlists" in text


def test_readme_table_names_its_run(tmp_path, monkeypatch):
    readme = tmp_path / "README.md"
    readme.write_text(f"{results.BEGIN}\n{results.END}\n")
    monkeypatch.setenv("RESULTS_RUN", "the clean-clone CI run of abc1234")
    assert results.main([str(CASES / "values.csv"), str(CASES / "limits.toml"), str(readme)]) == 0
    assert "Figures from `signoff run signoff/echtap.toml` in the clean-clone CI run of abc1234, simulated" in readme.read_text()


def test_garbled_values_and_missing_markers_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,corner,value\ngain_max,tt,1\n")
    with pytest.raises(ValueError):
        results.rows(bad, [CASES / "limits.toml"])
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    with pytest.raises(ValueError):
        results.replace(readme, "table")
