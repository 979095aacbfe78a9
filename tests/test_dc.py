import pytest

from benches import dc

HEADER = """* ss_hot dc_in=-0.6 range_lo=0.0
.param MC_MM_SWITCH=0
.include models.spice
.temp 105
.param vdd=1.62
.param vrefp=1.3
.param dc_in=-0.6
.param range_lo=0.0
"""


def write_run(folder, models="* models\n.include corner.spice\n", corner="* corner a\n", cells="* cells\n"):
    folder.mkdir()
    (folder / "models.spice").write_text(models)
    (folder / "corner.spice").write_text(corner)
    (folder / "cells.spice").write_text(cells)
    header = folder / "trim_header.spice"
    header.write_text(dc.trim_header(HEADER))
    return f".include {header}\n.include {folder / 'cells.spice'}\ntran 1n 1u\n"


# TRIM HEADER
def test_trim_header_moves_to_trim_conditions():
    text = dc.trim_header(HEADER)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".param vrefp=1.3\n" in text and ".param MC_MM_SWITCH=0\n" in text


def test_trim_header_drops_title_and_bench_conditions():
    text = dc.trim_header(HEADER)
    assert "ss_hot" not in text and "dc_in" not in text and "range_lo" not in text


def test_trim_header_refuses_header_without_temp():
    with pytest.raises(dc.BenchError):
        dc.trim_header(HEADER.replace(".temp 105\n", ""))


# DECK KEY
def test_same_files_in_other_folders_give_same_key(tmp_path):
    first = write_run(tmp_path / "a")
    second = write_run(tmp_path / "b")
    assert dc.deck_key(first, tmp_path / "a") == dc.deck_key(second, tmp_path / "b")


def test_change_in_nested_include_changes_key(tmp_path):
    first = write_run(tmp_path / "a")
    second = write_run(tmp_path / "b", corner="* corner b\n")
    assert dc.deck_key(first, tmp_path / "a") != dc.deck_key(second, tmp_path / "b")


def test_change_in_netlist_changes_key(tmp_path):
    first = write_run(tmp_path / "a")
    second = write_run(tmp_path / "b", cells="* other cells\n")
    assert dc.deck_key(first, tmp_path / "a") != dc.deck_key(second, tmp_path / "b")


def test_missing_include_is_refused(tmp_path):
    text = write_run(tmp_path / "a")
    (tmp_path / "a" / "corner.spice").unlink()
    with pytest.raises(dc.BenchError, match="corner.spice"):
        dc.deck_key(text, tmp_path / "a")
