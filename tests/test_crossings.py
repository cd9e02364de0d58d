# ----------------------------------------------------------------------------
# tests/test_crossings.py : table of the rows at the crossing corners
# ----------------------------------------------------------------------------
import pytest

from chivra import crossings


def write_values(folder, corner, rows):
    path = folder / corner / "spec"
    path.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{name},{corner},{value},dB,schematic" for name, value in rows]
    (path / "values.csv").write_text("\n".join(lines) + "\n")


def test_rows_are_judged_against_their_limits(tmp_path):
    for corner in crossings.corners():
        write_values(tmp_path, corner, [("s21", 11.5 if corner == "ff_hot_lv" else 13.0), ("s11", -9.0)])
    table = crossings.table(tmp_path)
    assert "11.5 (missed)" in table
    assert "13 (met)" in table
    assert "-9 (met)" in table


def test_missing_corner_fails(tmp_path):
    write_values(tmp_path, crossings.corners()[0], [("s21", 13.0)])
    with pytest.raises(FileNotFoundError):
        crossings.table(tmp_path)


def test_garbled_value_fails(tmp_path):
    for corner in crossings.corners():
        write_values(tmp_path, corner, [("s21", "thirteen")])
    with pytest.raises(ValueError):
        crossings.table(tmp_path)
