import pytest

from medra import datasheet
from medra.spice import ROOT

CASES = ROOT / "tests/cases"


def load():
    rows = datasheet.read_rows(CASES / "datasheet_limits.toml")
    values, netlists = datasheet.read_values(CASES / "datasheet_values.csv")
    return rows, values, netlists


def test_worst_is_nearest_either_bound_in_both_orders():
    row = {"min": 1.2, "max": 2.0}
    assert datasheet.worst(row, [1.95, 1.22]) == (1.22, pytest.approx(0.02))
    assert datasheet.worst(row, [1.22, 1.95]) == (1.22, pytest.approx(0.02))
    assert datasheet.worst({"max": -42}, [-78.0, -72.2]) == (-72.2, pytest.approx(30.2))
    assert datasheet.worst({"max": -42}, [-72.2, -78.0]) == (-72.2, pytest.approx(30.2))


def test_missed_limit_gives_negative_margin():
    assert datasheet.worst({"min": 50}, [55.9, 45.0])[1] == pytest.approx(-5.0)


def test_table_groups_corners_and_samples():
    rows, values, netlists = load()
    assert values["bandwidth"]["ss"] == [1.95, 1.22]
    assert values["ref_spur_mismatch"] == {"tt samples": [-78.0, -72.2]}
    text = datasheet.table(rows, values, netlists, {"medra:spec:jitter": "not built"})
    assert "1.22 to 1.95" in text
    assert "+0.02 MHz" in text
    assert "+5.9 deg" in text
    assert "pending: not built" in text
    assert "model, schematic blocks with the extracted tank" in text


def test_row_without_figure_or_pending_entry_fails():
    rows, values, netlists = load()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(rows, values, netlists, {})


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbandwidth,tt,1.3x,MHz,configured\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value,unit\nbandwidth,1.3,MHz\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbandwidth,hot,1.3,MHz,configured\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_unknown_netlist_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_text({"name": "power", "figure": "loop.power_mw"}, {"layout", "guess"})


def test_estimate_is_named():
    text = datasheet.source_text({"name": "jitter", "figure": "jitter.jitter_ps"}, {"schematic"})
    assert text.startswith("estimate")
    assert text.endswith("schematic blocks with the extracted tank")
