import math
import re

import pytest

from benches import offset

SPAN = 1.2


def balanced_inputs(shift=0.0):
    return {(code, start): offset.ideal_input(code, SPAN) + shift for code, start in offset.positions()}


def servo_log(diffs, cms):
    lines = []
    for (code, start), diff, cm in zip(offset.positions(), diffs, cms):
        name = offset.figure_name(code, start)
        lines.append(f"out_diff_{name} = {diff}")
        lines.append(f"out_cm_{name} = {cm}")
    return "\n".join(lines) + "\n"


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


# NGSPICE OUTPUT
def test_read_inputs_takes_every_position():
    text = "\n".join(f"{offset.figure_name(c, s)} = {0.001 * s - c}" for c, s in offset.positions())
    inputs = offset.read_inputs(text)
    assert inputs[(8, 3)] == pytest.approx(-7.997)


def test_read_figures_refuses_a_missing_name():
    with pytest.raises(ValueError, match="no value"):
        offset.read_figures("ron_hi_ohm = 33\n", ["ron_hi_ohm", "ron_lo_ohm"])


def test_read_figures_refuses_a_garbled_value():
    with pytest.raises(ValueError, match="not a number"):
        offset.read_figures("ron_hi_ohm = 3x3\n", ["ron_hi_ohm"])


def test_read_figures_refuses_an_empty_log():
    with pytest.raises(ValueError):
        offset.read_inputs("")


# SERVO CHECK
def test_servo_check_takes_the_worst_residue_in_either_order():
    count = len(offset.positions())
    diffs = [0.0] * count
    diffs[0], diffs[-1] = 2e-3, 1e-5
    with pytest.raises(offset.BenchError):
        offset.check_servo(servo_log(diffs, [0.7] * count))
    diffs[0], diffs[-1] = 1e-5, -2e-3
    with pytest.raises(offset.BenchError):
        offset.check_servo(servo_log(diffs, [0.7] * count))


def test_servo_check_passes_a_settled_run():
    count = len(offset.positions())
    diffs = [1e-5] * count
    diffs[5] = -4e-4
    worst, common_mode = offset.check_servo(servo_log(diffs, [0.7] * count))
    assert worst == pytest.approx(4e-4)
    assert common_mode == pytest.approx(0.7)


def test_servo_check_refuses_a_common_mode_outside_the_window():
    count = len(offset.positions())
    cms = [0.7] * count
    cms[12] = 0.95
    with pytest.raises(offset.BenchError, match="common mode"):
        offset.check_servo(servo_log([0.0] * count, cms))


# DECK
def bench_deck():
    return offset.deck("header.spice", "cells.spice", 1.8, 1.3, 0.1, 0.7)


def test_deck_solves_every_position_once_with_its_own_units():
    blocks = bench_deck().split("\nop\n")
    assert len(blocks) == len(offset.positions()) + 1
    for before, after, (code, start) in zip(blocks, blocks[1:], offset.positions()):
        levels = {int(unit): float(level) for unit, level in re.findall(r"alter vsel(\d+) dc = (\S+)", before)}
        assert sorted(levels) == list(range(15))
        assert {unit for unit, level in levels.items() if level == 1.8} == offset.selected_units(code, start)
        assert {level for level in levels.values()} <= {0.0, 1.8}
        assert after.startswith(f"let {offset.figure_name(code, start)} = v(vinp) - v(vinn)")


def test_deck_reads_the_switch_banks_once_after_the_first_position():
    blocks = bench_deck().split("\nop\n")
    assert [index for index, block in enumerate(blocks) if "print ron_hi_ohm ron_lo_ohm idd_ua" in block] == [1]


# NGSPICE LOG
def test_a_point_reached_by_true_gmin_stepping_is_converged():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert offset.failed_line(log) is None


def test_an_abandoned_point_is_a_failure():
    assert "aborted" in offset.failed_line("Warning: source stepping failed\nop simulation(s) aborted\n")
    assert offset.failed_line("Error: no such vector vd_c7_s0\n").startswith("Error")
