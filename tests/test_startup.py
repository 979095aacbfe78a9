import math

import numpy as np
import pytest

from benches import startup
from benches.startup import StartupError

FINAL = 5e-6
RAMP = 1e-6


def ramp_to(knots, step=0.05e-6, stop=RAMP + startup.WINDOW):
    """Piecewise-linear current through (time, amps) knots, held after the last one.

    Knots on multiples of the step keep the interpolated answers exact.
    """
    times, values = zip(*knots)
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    return time, np.interp(time, times, values)


def write_run(folder, time, ib1, ib2, live=(FINAL, FINAL), ramp=RAMP):
    rows = ["time ib1 ib2 v(vdd)"]
    rows += [f"{t:.10e} {a:.10e} {b:.10e} 1.8" for t, a, b in zip(time, ib1, ib2)]
    (folder / startup.WAVE_FILE).write_text("\n".join(rows) + "\n")
    (folder / startup.LIVE_FILE).write_text(
        f" vdd_src i_live1 i_live2 ramp_end\n 0 {live[0]:.10e} {live[1]:.10e} {ramp:.10e}\n")


# SETTLING TIME
def test_linear_rise_enters_band_at_nine_us():
    time, current = ramp_to([(RAMP, 0), (RAMP + 10e-6, FINAL)])
    t90 = startup.settling_time(time, current, FINAL, RAMP)
    assert t90 == pytest.approx(9e-6, rel=1e-6)


def test_exponential_rise_known_answer():
    tau = 4e-6
    time = np.linspace(0, RAMP + startup.WINDOW, 200001)
    current = np.where(time > RAMP, FINAL * (1 - np.exp(-(time - RAMP) / tau)), 0)
    t90 = startup.settling_time(time, current, FINAL, RAMP)
    assert t90 == pytest.approx(tau * math.log(10), rel=1e-3)


def test_overshoot_counts_the_fall_back_into_band():
    # peak 1.3 of final at 5 us, back to final at 15 us: the band's top is crossed at 11.67 us
    time, current = ramp_to([(RAMP, 0), (RAMP + 5e-6, 1.3 * FINAL), (RAMP + 15e-6, FINAL)])
    t90 = startup.settling_time(time, current, FINAL, RAMP)
    assert t90 == pytest.approx((5 + 10 * 0.2 / 0.3) * 1e-6, rel=1e-6)


def test_settled_before_ramp_end_reads_zero():
    time, current = ramp_to([(0, 0), (0.5 * RAMP, FINAL)])
    assert startup.settling_time(time, current, FINAL, RAMP) == 0.0


def test_late_excursion_after_settling_is_caught():
    time, current = ramp_to([(RAMP, 0), (RAMP + 2e-6, FINAL), (RAMP + 40e-6, FINAL),
                             (RAMP + 41e-6, 0.5 * FINAL), (RAMP + 42e-6, FINAL)])
    t90 = startup.settling_time(time, current, FINAL, RAMP)
    assert t90 == pytest.approx(41.8e-6, rel=1e-6)


def test_leakage_state_never_settles():
    time = np.linspace(0, RAMP + startup.WINDOW, 1001)
    with pytest.raises(StartupError, match="never settled"):
        startup.settling_time(time, np.full_like(time, 6e-9), FINAL, RAMP)


def test_current_parked_below_band_never_settles():
    time, current = ramp_to([(RAMP, 0), (RAMP + 5e-6, 0.85 * FINAL)])
    with pytest.raises(StartupError, match="never settled"):
        startup.settling_time(time, current, FINAL, RAMP)


def test_waveform_short_of_window_is_refused():
    time, current = ramp_to([(RAMP, 0), (RAMP + 5e-6, FINAL)], stop=RAMP + 50e-6)
    with pytest.raises(StartupError, match="covers"):
        startup.settling_time(time, current, FINAL, RAMP)


def test_samples_after_window_are_ignored():
    time, current = ramp_to([(RAMP, 0), (RAMP + 10e-6, FINAL), (RAMP + 110e-6, FINAL),
                             (RAMP + 120e-6, 0)], stop=RAMP + 130e-6)
    assert startup.settling_time(time, current, FINAL, RAMP) == pytest.approx(9e-6, rel=1e-6)


# WORST OF TWO OUTPUTS
@pytest.mark.parametrize("order", [("ib1", "ib2"), ("ib2", "ib1")])
def test_worst_output_is_the_later_in_either_order(order):
    time, slow = ramp_to([(RAMP, 0), (RAMP + 10e-6, FINAL)])
    _, fast = ramp_to([(RAMP, 0), (RAMP + 2e-6, FINAL)])
    currents = {order[0]: slow, order[1]: fast}
    finals = {"ib1": FINAL, "ib2": FINAL}
    assert startup.worst_settling(time, currents, finals, RAMP) == pytest.approx(9e-6, rel=1e-6)


@pytest.mark.parametrize("stuck", ["ib1", "ib2"])
def test_either_output_stuck_fails(stuck):
    time, good = ramp_to([(RAMP, 0), (RAMP + 2e-6, FINAL)])
    currents = {"ib1": good, "ib2": good.copy()}
    currents[stuck] = np.zeros_like(good)
    with pytest.raises(StartupError):
        startup.worst_settling(time, currents, {"ib1": FINAL, "ib2": FINAL}, RAMP)


# LIVE VALUE
def test_live_value_within_bounds_passes():
    assert startup.check_live(5.2e-6) == 5.2e-6


@pytest.mark.parametrize("current", [1e-9, 2.4e-6, 10.1e-6, 50e-6, -5e-6, float("nan")])
def test_live_value_outside_bounds_fails(current):
    with pytest.raises(StartupError, match="outside"):
        startup.check_live(current)


@pytest.mark.parametrize("live", [(1e-9, FINAL), (FINAL, 20e-6)])
def test_run_with_live_value_out_of_bounds_fails(tmp_path, live):
    time, current = ramp_to([(RAMP, 0), (RAMP + 10e-6, FINAL)])
    write_run(tmp_path, time, current, current, live=live)
    with pytest.raises(StartupError, match="live current"):
        startup.measure_run(tmp_path)


# WHOLE RUN FROM FILES
def test_run_from_files_reports_later_output(tmp_path, monkeypatch, capsys):
    time, slow = ramp_to([(RAMP, 0), (RAMP + 10e-6, FINAL)])
    _, fast = ramp_to([(RAMP, 0), (RAMP + 4e-6, 1.02 * FINAL)])
    write_run(tmp_path, time, fast, slow, live=(1.02 * FINAL, FINAL))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "t90_us = 9" in lines
    assert "i_live_ua = 5" in lines


def test_run_that_never_settles_prints_a_failing_figure(tmp_path, monkeypatch, capsys):
    time, leak = ramp_to([(0, 2e-12), (RAMP + startup.WINDOW, 2e-12)])
    write_run(tmp_path, time, leak, leak)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert "t90_us = 100" in lines
    assert "settled = 0" in lines
    assert "never settled" in captured.err


def test_missing_files_fail(tmp_path, monkeypatch):
    with pytest.raises(StartupError):
        startup.measure_run(tmp_path)
    time, current = ramp_to([(RAMP, 0), (RAMP + 10e-6, FINAL)])
    write_run(tmp_path, time, current, current)
    (tmp_path / startup.WAVE_FILE).unlink()
    with pytest.raises(StartupError):
        startup.measure_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() != 0


@pytest.mark.parametrize("name, text", [
    ("startup.txt", "time ib1 ib2 v(vdd)\n0 1e-6 1e-6 0\n1e-6 abc 1e-6 1.8\n2e-4 5e-6 5e-6 1.8\n"),
    ("startup.txt", "time ib2 v(vdd)\n0 1e-6 0\n1e-6 2e-6 1.8\n2e-4 5e-6 1.8\n"),
    ("startup.txt", ""),
    ("live.txt", " vdd_src i_live1 i_live2 ramp_end\n 0 5e-6 nan 1e-6\n"),
    ("live.txt", " vdd_src i_live1 i_live2\n 0 5e-6 5e-6\n"),
    ("live.txt", " vdd_src i_live1 i_live2 ramp_end\n 0 5e-6 5e-6 0\n"),
    ("live.txt", "garbage\n"),
])
def test_garbled_files_fail(tmp_path, monkeypatch, name, text):
    time, current = ramp_to([(RAMP, 0), (RAMP + 10e-6, FINAL)])
    write_run(tmp_path, time, current, current)
    (tmp_path / name).write_text(text)
    with pytest.raises(StartupError):
        startup.measure_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() != 0


def test_missing_run_folder_setting_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main() != 0
