import os
import pathlib
import subprocess
import sys

import pytest

from benches import dwa_tb, icarus
from model.dwa import Dwa, UNITS

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_bench(script, folder=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_stimulus_covers_the_logic():
    steps = dwa_tb.stimulus()
    _, cover = dwa_tb.run_reference(steps)
    dwa_tb.check_coverage(cover)
    assert len(steps) >= 4096
    assert cover["codes_enabled"] == set(range(UNITS + 1))
    assert cover["resets_from_nonzero"] == len(dwa_tb.RESETS)
    assert all(0 < first < len(steps) - 1 for first, _ in dwa_tb.RESETS)


def test_stimulus_is_repeatable():
    assert dwa_tb.stimulus() == dwa_tb.stimulus()


def test_reference_after_reset_equals_fresh():
    steps = dwa_tb.stimulus()
    first, length = dwa_tb.RESETS[0]
    outputs, _ = dwa_tb.run_reference(steps)
    assert outputs[first] == ([0] * UNITS, 0)
    fresh = Dwa()
    tail = [fresh.clock(therm, enable) for _, enable, therm in steps[first + length:first + length + 50]]
    assert outputs[first + length:first + length + 50] == tail


def test_coverage_gap_is_reported():
    steps = [(1, 1, dwa_tb.thermometer(7))] * 4096
    _, cover = dwa_tb.run_reference(steps)
    with pytest.raises(dwa_tb.BenchError, match="lacks"):
        dwa_tb.check_coverage(cover)


@pytest.mark.parametrize("script", ["dwa_tb.py", "dwa_reset.py"])
def test_bench_needs_signoff_dir(script):
    result = run_bench(script)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert " = " not in result.stdout


def test_bench_passes_on_the_rtl(tmp_path):
    result = run_bench("dwa_tb.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", f"checked_cycles = {dwa_tb.CYCLES}"]


def test_reset_bench_passes_on_the_rtl(tmp_path):
    result = run_bench("dwa_reset.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["unknown_outputs = 0"]


@pytest.mark.parametrize("damage", ["missing", "short"])
def test_testbench_stops_on_a_bad_file(tmp_path, damage):
    steps = dwa_tb.stimulus(cycles=100, resets=((50, 2),))
    outputs, _ = dwa_tb.run_reference(steps)
    dwa_tb.write_vectors(tmp_path, steps, outputs)
    expected = tmp_path / dwa_tb.EXPECTED_FILE
    if damage == "missing":
        expected.unlink()
    else:
        expected.write_text("".join(expected.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(icarus.IcarusError, match="vvp exited"):
        icarus.run(tmp_path, "dwa_tb", [ROOT / source for source in dwa_tb.SOURCES],
                   [f"+stimulus={dwa_tb.STIMULUS_FILE}", f"+expected={dwa_tb.EXPECTED_FILE}",
                    f"+cycles={len(steps)}"])
