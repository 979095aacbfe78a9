import math
import re

import numpy as np
import pytest

from benches import offset

SPAN = 1.2


def balanced_inputs(shift=0.0):
    return {(code, start): offset.ideal_input(code, SPAN) + shift for code, start in offset.positions()}


def table(rows, names=("time", "vd")):
    """Columns of rows by name, as measure.read_wrdata gives them."""
    return {name: np.array(column) for name, column in zip(names, zip(*rows))}


def hold_rows(values, drift=0.0):
    """Points of a settling input in each hold, the last on the hold's end.

    The input overshoots by 1 mV after each edge, moves by `drift` over the hold's last quarter
    and stands still over its last microsecond.
    """
    rows = []
    for index, (end, value) in enumerate(zip(offset.hold_ends(len(values)), values)):
        start = index * offset.HOLD
        rows += [(start, value + 1e-3), (start + 5e-6, value + drift), (end - offset.HOLD / 4, value + drift),
                 (end - 1e-6, value), (end, value)]
    return rows


def pwl_points(deck):
    """Each select source's PWL corners, {unit: (times, levels)}."""
    sources = {}
    for unit, words in re.findall(r"(?m)^vsel(\d+) sel\d+_source 0 pwl\((.*)\)$", deck):
        numbers = [float(word) for word in words.split()]
        sources[int(unit)] = (numbers[::2], numbers[1::2])
    return sources


# ROTATION
def test_positions_cover_both_codes_from_every_unit():
    positions = offset.positions()
    assert len(positions) == 30
    assert {start for code, start in positions if code == 7} == set(range(15))
    assert {start for code, start in positions if code == 8} == set(range(15))


def test_selection_wraps_past_the_last_unit():
    assert offset.selected_units(7, 0) == set(range(7))
    assert offset.selected_units(8, 10) == {10, 11, 12, 13, 14, 0, 1, 2}
    assert offset.selected_units(0, 3) == set()


def test_selection_rejects_a_code_that_does_not_fit():
    with pytest.raises(ValueError):
        offset.selected_units(16, 0)
    with pytest.raises(ValueError):
        offset.selected_units(7, 15)


# IDEAL TRANSFER
def test_ideal_input_spans_the_full_scale_with_sign():
    assert offset.ideal_input(0, SPAN) == pytest.approx(-1.2)
    assert offset.ideal_input(15, SPAN) == pytest.approx(1.2)
    assert offset.ideal_input(7, SPAN) == pytest.approx(-0.08)
    assert offset.ideal_input(8, SPAN) == pytest.approx(0.08)


# OFFSET
def test_offset_of_an_ideal_integrator_is_zero():
    assert offset.offset_mv(balanced_inputs(), SPAN) == pytest.approx(0.0, abs=1e-9)


def test_offset_keeps_its_sign_and_size():
    assert offset.offset_mv(balanced_inputs(2.5e-3), SPAN) == pytest.approx(2.5)
    assert offset.offset_mv(balanced_inputs(-1.25e-3), SPAN) == pytest.approx(-1.25)


def test_offset_averages_over_the_rotation():
    inputs = balanced_inputs()
    inputs[(7, 4)] += 30e-3
    assert offset.offset_mv(inputs, SPAN) == pytest.approx(1.0)


def test_offset_refuses_a_missing_position():
    inputs = balanced_inputs()
    del inputs[(8, 14)]
    with pytest.raises(ValueError, match="no result"):
        offset.offset_mv(inputs, SPAN)


def test_offset_refuses_a_value_that_is_not_a_number():
    inputs = balanced_inputs()
    inputs[(7, 0)] = math.nan
    with pytest.raises(ValueError):
        offset.offset_mv(inputs, SPAN)


# HOLDS
def test_select_levels_follow_the_rotation():
    levels = offset.select_levels(1.8)
    assert sorted(levels) == list(range(15))
    for index, (code, start) in enumerate(offset.positions()):
        assert {unit for unit in levels if levels[unit][index] == 1.8} == offset.selected_units(code, start)
        assert {levels[unit][index] for unit in levels} <= {0.0, 1.8}


def test_select_holds_each_level_to_the_end_of_its_hold():
    words = [float(word) for word in offset.select_steps([0.0, 1.8, 1.8]).split()]
    corners = list(zip(words[::2], words[1::2]))
    hold, edge = offset.HOLD, offset.EDGE
    assert corners == [(0.0, 0.0), (pytest.approx(hold - edge), 0.0), (pytest.approx(hold), 1.8),
                       (pytest.approx(2 * hold - edge), 1.8), (pytest.approx(2 * hold), 1.8)]


def test_every_hold_end_but_the_last_is_a_corner_of_the_select():
    words = [float(word) for word in offset.select_steps([0.0] * 4).split()]
    ends = offset.hold_ends(4)
    corners = [time for time in words[::2] if any(time == pytest.approx(end) for end in ends)]
    assert corners == pytest.approx(ends[:-1])
    assert ends[-1] == pytest.approx(4 * offset.HOLD - offset.EDGE)


# SETTLED VALUES
def test_settled_values_read_each_hold_at_its_end():
    columns = table(hold_rows([-0.08, -0.0801, 0.08]))
    values, moves = offset.settled_values(columns, ["vd"], offset.hold_ends(3))
    assert values["vd"] == pytest.approx([-0.08, -0.0801, 0.08], abs=1e-12)
    assert moves["vd"] == pytest.approx(0.0, abs=1e-12)


def test_settled_values_take_the_change_over_the_last_quarter_of_a_hold():
    columns = table(hold_rows([-0.08, 0.08], drift=2e-9))
    _, moves = offset.settled_values(columns, ["vd"], offset.hold_ends(2))
    assert moves["vd"] == pytest.approx(2e-9, rel=1e-6)


def test_settled_values_refuse_a_missing_hold_end():
    rows = hold_rows([-0.08, 0.08])
    rows[-1] = (rows[-1][0] - 10 * offset.EDGE, rows[-1][1])
    with pytest.raises(ValueError, match="no time point"):
        offset.settled_values(table(rows), ["vd"], offset.hold_ends(2))


def test_settled_values_refuse_times_that_do_not_rise():
    rows = hold_rows([-0.08, 0.08])
    rows[2], rows[3] = rows[3], rows[2]
    with pytest.raises(ValueError, match="do not rise"):
        offset.settled_values(table(rows), ["vd"], offset.hold_ends(2))


def test_settled_values_refuse_a_missing_column():
    with pytest.raises(ValueError, match="no column out_cm"):
        offset.settled_values(table(hold_rows([0.08])), ["vd", "out_cm"], offset.hold_ends(1))
    with pytest.raises(ValueError, match="no time column"):
        offset.settled_values({"vd": [0.08]}, ["vd"], offset.hold_ends(1))


# CHECKS
def test_settle_check_refuses_a_hold_that_still_moves():
    offset.check_settled({"vd": 0.5 * offset.MAX_SETTLE})
    with pytest.raises(offset.BenchError, match="still moved"):
        offset.check_settled({"vd": 2 * offset.MAX_SETTLE})


def test_servo_check_takes_the_worst_residue_in_either_order():
    count = len(offset.positions())
    diffs = [0.0] * count
    diffs[0], diffs[-1] = 2e-3, 1e-5
    with pytest.raises(offset.BenchError):
        offset.check_servo(diffs, [0.7] * count)
    diffs[0], diffs[-1] = 1e-5, -2e-3
    with pytest.raises(offset.BenchError):
        offset.check_servo(diffs, [0.7] * count)


def test_servo_check_passes_a_settled_run():
    count = len(offset.positions())
    diffs = [1e-5] * count
    diffs[5] = -4e-4
    worst, common_mode = offset.check_servo(diffs, [0.7] * count)
    assert worst == pytest.approx(4e-4)
    assert common_mode == pytest.approx(0.7)


def test_servo_check_refuses_a_common_mode_outside_the_window():
    count = len(offset.positions())
    cms = [0.7] * count
    cms[12] = 0.95
    with pytest.raises(offset.BenchError, match="common mode"):
        offset.check_servo([0.0] * count, cms)


# DECK
def bench_deck():
    return offset.deck("header.spice", "cells.spice", 1.8, 1.3, 0.1, 0.7)


def test_deck_holds_every_position_with_its_own_units():
    sources = pwl_points(bench_deck())
    assert sorted(sources) == list(range(15))
    for (code, start), end in zip(offset.positions(), offset.hold_ends()):
        levels = {unit: float(np.interp(end, times, points)) for unit, (times, points) in sources.items()}
        high = offset.selected_units(code, start)
        assert [levels[unit] for unit in sorted(high)] == pytest.approx([1.8] * len(high), abs=1e-6)
        assert max(levels[unit] for unit in levels if unit not in high) == pytest.approx(0.0, abs=1e-6)


def test_deck_runs_to_the_end_of_the_last_hold_in_quarter_hold_steps():
    runs = re.findall(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", bench_deck())
    assert len(runs) == 1
    assert float(runs[0][1]) == pytest.approx(offset.hold_ends()[-1])
    assert float(runs[0][2]) <= offset.HOLD / 4


def test_deck_writes_every_column_that_the_bench_reads():
    written = re.findall(r"(?m)^wrdata (\S+) (.*)$", bench_deck())
    assert written == [(offset.POINTS, "vd ota_vd out_diff out_cm ron_hi ron_lo")]


# NGSPICE LOG
def test_a_point_reached_by_true_gmin_stepping_is_converged():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert offset.failed_line(log) is None


def test_an_abandoned_point_is_a_failure():
    assert "aborted" in offset.failed_line("Warning: source stepping failed\nop simulation(s) aborted\n")
    assert offset.failed_line("Error: no such vector vd\n").startswith("Error")
    log = "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"
    assert "Timestep too small" in offset.failed_line(log)
