import json
import sys

import pytest

from tools import datasheet
from tools.datasheet import DatasheetError, Value

CORNERS = ["tt", "ss_hot", "ff_cold"]
HEADER = "row,where,value,unit,netlist\n"


def value(row, corner, number, where=None):
    return Value(row, where or f"{corner} sample 1", corner, number, "dB", "schematic", 0)


def spec(name, figure="dc.figure", corners=None, **limits):
    return {"name": name, "figure": figure, "unit": "dB", **({"corners": corners} if corners else {}), **limits}


def judged(specs, values, pending=None):
    return {row.name: row for row in datasheet.rows_of("murdel", specs, values, CORNERS, pending or {})}


# MARGIN
def test_margin_of_a_minimum():
    assert datasheet.margin(81.0, 78, None) == pytest.approx(3.0)
    assert datasheet.margin(76.5, 78, None) == pytest.approx(-1.5)


def test_margin_of_a_maximum():
    assert datasheet.margin(378.0, None, 400) == pytest.approx(22.0)
    assert datasheet.margin(420.0, None, 400) == pytest.approx(-20.0)


def test_a_lone_maximum_holds_the_magnitude():
    assert datasheet.margin(-0.3, None, 1.0) == pytest.approx(0.7)
    assert datasheet.margin(-3.0, None, 2.0) == pytest.approx(-1.0)


def test_margin_of_a_window():
    assert datasheet.margin(-4.0, -5, 5) == pytest.approx(1.0)
    assert datasheet.margin(4.5, -5, 5) == pytest.approx(0.5)
    assert datasheet.margin(0.99, 0.78, 0.97) == pytest.approx(-0.02)


def test_a_row_needs_a_limit():
    with pytest.raises(ValueError):
        datasheet.margin(1.0, None, None)


# WORST PER CORNER
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum_in_both_orders(order):
    values = [value("sndr", "tt", 84.6), value("sndr", "tt", 81.8), value("sndr", "ss_hot", 83.0),
              value("sndr", "ss_hot", 85.5)][::order]
    row = judged([spec("sndr", min=78)], values)["sndr"]
    assert row.worst["tt"].value == 81.8
    assert row.worst["ss_hot"].value == 83.0
    assert "ff_cold" not in row.worst


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum_in_both_orders(order):
    values = [value("error", "tt", -0.31), value("error", "tt", 0.21), value("error", "ss_hot", 0.10),
              value("error", "ss_hot", 0.42)][::order]
    row = judged([spec("error", max=1.0)], values)["error"]
    assert row.worst["tt"].value == -0.31
    assert row.worst["ss_hot"].value == 0.42


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_in_both_orders(order):
    values = [value("offset", "tt", -3.8), value("offset", "tt", 4.1)][::order]
    row = judged([spec("offset", min=-5, max=5)], values)["offset"]
    assert row.worst["tt"].value == 4.1


def test_status_follows_the_margins():
    values = [value("good", "tt", 80.0), value("bad", "tt", 80.0), value("bad", "ss_hot", 77.9)]
    rows = judged([spec("good", corners=["tt"], min=78), spec("bad", corners=["tt", "ss_hot"], min=78)], values)
    assert datasheet.status(rows["good"]) == "met"
    assert datasheet.status(rows["bad"]) == "missed"


def test_a_missing_corner_is_not_met():
    rows = judged([spec("row", corners=["tt", "ss_hot"], min=78)], [value("row", "tt", 80.0)])
    assert datasheet.status(rows["row"]) == "not run at ss_hot"


def test_a_pending_row_is_not_taken_as_met():
    pending = {"murdel:spec:sndr_lo": "the model is not mended; more"}
    rows = judged([spec("sndr_lo", min=74)], [value("sndr_lo", "tt", 80.0)], pending)
    assert datasheet.status(rows["sndr_lo"]).startswith("not taken as met")


def test_model_rows_are_tagged_model():
    rows = judged([spec("sndr", figure="model.sndr_hi_db", min=78), spec("gain", min=60)],
                  [value("sndr", "tt", 80.0), value("gain", "tt", 70.0)])
    assert rows["sndr"].view == "model"
    assert rows["gain"].view == "schematic"


def test_first_clause_skips_parentheses():
    reason = "the model lands 5.9 dB above (87.84 dB against 81.95 dB, code 6), with the same code; more"
    assert datasheet.first_clause(reason) == "the model lands 5.9 dB above (87.84 dB against 81.95 dB, code 6)"
    assert datasheet.first_clause("CI must stay under 30 minutes; first attempt") == "CI must stay under 30 minutes"


# READING THE RUN
def test_values_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + 'offset_hi,"tt, 3sigma of 30 samples",-3.8,mV,schematic\nugf,ss_hot,14.2,MHz,layout\n')
    values = datasheet.read_values(path, CORNERS)
    assert [(item.corner, item.value, item.netlist) for item in values] == [("tt", -3.8, "schematic"),
                                                                          ("ss_hot", 14.2, "layout")]


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv", CORNERS)


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nugf,tt,14.2\n",
    HEADER + "ugf,tt,fast,MHz,layout\n",
    HEADER + "ugf,tt,14.2,MHz\n",
    HEADER + "ugf,tt,nan,MHz,layout\n",
    HEADER + "ugf,tt,14.2,MHz,drawn\n",
    HEADER + "ugf,ff_hot,14.2,MHz,layout\n",
    HEADER,
])
def test_a_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path, CORNERS)


def test_a_missing_or_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_report(path)
    path.write_text("{not json")
    with pytest.raises(DatasheetError):
        datasheet.read_report(path)
    path.write_text(json.dumps({"name": "murdel"}))
    with pytest.raises(DatasheetError):
        datasheet.read_report(path)


def test_a_recorded_file_needs_its_first_line(tmp_path):
    path = tmp_path / "transfer.csv"
    path.write_text("input,tt_hi\n-0.9,0.1\n0.9,0.2\n")
    with pytest.raises(DatasheetError):
        datasheet.read_transfer(path)
    path.write_text("# values of the recorded run in a note: a command\ninput,tt_hi\n-0.9,0.1\n0.9,high\n")
    with pytest.raises(DatasheetError):
        datasheet.read_transfer(path)


def test_the_run_must_be_named(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["datasheet.py", "--run", " "])
    with pytest.raises(DatasheetError, match="RUN"):
        datasheet.main()


def test_the_pin_table_matches_the_top():
    datasheet.check_pins()


def test_a_pending_key_may_hold_a_wildcard():
    rows = judged([spec("ota1_pm", min=50), spec("power", max=400)],
                  [value("ota1_pm", "tt", 70.0), value("power", "tt", 378.0)], {"murdel:spec:ota1_*": "not drawn"})
    assert rows["ota1_pm"].held == "murdel:spec:ota1_*"
    assert not rows["power"].held


def test_corner_of_a_condition_and_a_run_folder():
    corners = ["ss", "ss_hot", "tt"]
    assert datasheet.corner_of("ss_hot dc_in=-0.6 range_lo=1", corners) == "ss_hot"
    assert datasheet.corner_of("ss_hot, 3sigma of 30 samples", corners) == "ss_hot"
    assert datasheet.corner_of("ss_hot_dc_in_-0.6_range_lo_1", corners) == "ss_hot"
    assert datasheet.corner_of("ss_sample_3", corners) == "ss"
    with pytest.raises(ValueError):
        datasheet.corner_of("ff_cold sample 1", corners)
