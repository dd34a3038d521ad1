import pytest

from corspin import electrical


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},uV,schematic\n" for r, w, v in rows))


def test_min_typ_max_over_corners_and_samples(tmp_path):
    write(tmp_path / "v.csv", [("offset", "typical sample 1", 30), ("offset", "typical sample 2", 10),
                               ("offset", "typical sample 3", 20), ("offset", "fast_hot sample 1", 52)])
    text = electrical.table(electrical.read_values(tmp_path / "v.csv"))
    assert "| 10 | 20 | 52 | uV |" in text


def test_nominal_typical_wins_over_samples(tmp_path):
    write(tmp_path / "v.csv", [("gain", "slow_cold", 40.2), ("gain", "typical", 40.05), ("gain", "fast_hot", 40.1)])
    assert "| 40.05 | 40.05 | 40.2 |" in electrical.table(electrical.read_values(tmp_path / "v.csv"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(electrical.ValuesError, match="missing"):
        electrical.read_values(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    write(tmp_path / "v.csv", [("gain", "typical", "forty")])
    with pytest.raises(electrical.ValuesError, match="not a number"):
        electrical.read_values(tmp_path / "v.csv")
