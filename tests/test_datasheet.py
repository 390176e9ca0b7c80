import pytest

from scripts.datasheet import DatasheetError, read_values, summary


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_least_typical_greatest_in_both_orders():
    rows = [("ss_cold", 3.0, "schematic"), ("tt", 2.0, "schematic"), ("ff_hot", 1.0, "schematic")]
    assert summary(rows) == (1.0, 2.0, 3.0)
    assert summary(rows[::-1]) == (1.0, 2.0, 3.0)


def test_typical_is_median_of_tt_samples():
    rows = [("tt sample 10001", 1.0, "schematic"), ("tt sample 10002", 5.0, "schematic"),
            ("tt sample 10003", 2.0, "schematic"), ("ss_cold sample 10001", 9.0, "schematic")]
    assert summary(rows) == (1.0, 2.0, 9.0)


def test_values_are_read(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nsndr,tt,67.7,dB,schematic\n")
    assert read_values(path) == {"sndr": [("tt", 67.7, "schematic")]}


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nsndr,tt,sixty,dB,schematic\n")
    with pytest.raises(DatasheetError):
        read_values(path)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, "row,where,value\nsndr,tt,67.7\n")
    with pytest.raises(DatasheetError):
        read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "none.csv")
