import numpy as np
import pytest

from model import trim
from model.loop import TRIM_CODES, trim_ratio

COLUMNS = ",".join(trim.MAP_COLUMNS)


def delayed_counts(delay, gain=1.0):
    """Codes that follow the input stimulus with a gain, delay clocks late."""
    clocks = np.arange(trim.counted())
    return np.rint(7.5 + gain * 7.5 * trim.input_level(clocks - delay)).astype(int)


def map_text(points, checks=()):
    """Map rows of (factor, phase of the 8-clock tone, phase of the 12-clock tone)."""
    lines = [trim.MAP_HEADER, COLUMNS]
    for role, rows in (("fit", points), ("check", checks)):
        lines += [f"{role},tt,typical,12,40000,5e-12,{factor},{eight},{twelve}" for factor, eight, twelve in rows]
    return "\n".join(lines) + "\n"


def straight_map(tmp_path, checks=()):
    """A map on which ln(factor) = -0.01 phase8 - 0.2 = -0.02 phase12 - 0.2 holds exactly."""
    phases = [-20.0, -30.0, -40.0, -50.0, -60.0]
    path = tmp_path / "map.csv"
    path.write_text(map_text([(np.exp(-0.01 * phase - 0.2), phase, phase / 2) for phase in phases], checks))
    return path


# STIMULUS AND PHASE
def test_input_level_known_answers():
    assert trim.input_level(0) == pytest.approx(0.2 * (np.sin(np.radians(22.5)) + np.sin(np.radians(15))))
    assert trim.input_level(5) == pytest.approx(0.2 * (np.sin(np.radians(247.5)) + np.sin(np.radians(165))))
    assert trim.input_level(24) == pytest.approx(trim.input_level(0))
    assert trim.input_level(12) != pytest.approx(trim.input_level(0))


def test_phase_of_a_delay():
    assert trim.response_phases(delayed_counts(1)) == pytest.approx((-45, -30), abs=3)
    assert trim.response_phases(delayed_counts(2)) == pytest.approx((-90, -60), abs=3)
    assert trim.response_phases(delayed_counts(-1)) == pytest.approx((45, 30), abs=3)
    assert trim.response_phases(delayed_counts(1, gain=0.6)) == pytest.approx((-45, -30), abs=4)


def test_phase_reads_only_the_measured_clocks():
    counts = delayed_counts(1)
    counts[:trim.SETTLE] = 15 - counts[:trim.SETTLE]
    assert trim.response_phases(counts) == pytest.approx((-45, -30), abs=3)
    longer = np.concatenate([delayed_counts(1), np.full(5, 3)])
    assert trim.response_phases(longer) == pytest.approx((-45, -30), abs=3)


def test_phase_refuses_bad_counts():
    with pytest.raises(ValueError):
        trim.response_phases(delayed_counts(1)[:-1])
    with pytest.raises(ValueError):
        trim.response_phases(delayed_counts(1).astype(float))
    counts = delayed_counts(1)
    counts[20] = 16
    with pytest.raises(ValueError):
        trim.response_phases(counts)
    with pytest.raises(ValueError):
        trim.response_phases(np.full(trim.counted(), 7))


def test_phase_refuses_an_overloaded_quantizer():
    counts = delayed_counts(1)
    counts[trim.SETTLE + 3] = 15
    with pytest.raises(ValueError):
        trim.response_phases(counts)
    counts[:trim.SETTLE] = 15
    counts[trim.SETTLE + 3] = delayed_counts(1)[trim.SETTLE + 3]
    assert trim.response_phases(counts) == pytest.approx((-45, -30), abs=3)


# LOOP FACTOR AND CODE
def test_loop_factor_known_answers():
    assert trim.loop_factor(40e3, 5e-12) == pytest.approx(0.85)
    assert trim.loop_factor(80e3, 5e-12) == pytest.approx(1.7)
    assert trim.loop_factor(40e3, 2.5e-12) == pytest.approx(0.425)


def test_nearest_code_by_ratio():
    factors = [0.85 * trim_ratio(code) for code in range(TRIM_CODES)]
    assert trim.nearest_code(factors) == 6
    assert trim.nearest_code(factors[::-1]) == TRIM_CODES - 1 - 6
    # 0.926 lies nearer the target than 0.8 by ratio, though farther by difference
    assert trim.nearest_code([0.8] + [5.0] * 14 + [0.926]) == TRIM_CODES - 1
    assert trim.nearest_code([0.926] + [5.0] * 14 + [0.8]) == 0


def test_nearest_code_refuses_bad_factors():
    with pytest.raises(ValueError):
        trim.nearest_code([0.85] * (TRIM_CODES - 1))
    with pytest.raises(ValueError):
        trim.nearest_code([0.85] * (TRIM_CODES - 1) + [float("nan")])
    with pytest.raises(ValueError):
        trim.nearest_code([0.85] * (TRIM_CODES - 1) + [0.0])


def test_choose_code_known_parts():
    nominal = trim.NOMINAL_FACTOR * trim_ratio(trim.MEASURE_CODE)
    assert trim.choose_code(nominal) == 6
    assert trim.choose_code(nominal * 0.764) == 13
    assert trim.choose_code(nominal * 1.257) == 1
    assert trim.choose_code(nominal * 0.5) == TRIM_CODES - 1
    assert trim.choose_code(nominal * 2.0) == 0
    with pytest.raises(ValueError):
        trim.choose_code(float("nan"))


def test_choose_code_keeps_the_kit_inside_the_window():
    for spread in np.linspace(0.76, 1.26, 26):
        code = trim.choose_code(trim.NOMINAL_FACTOR * trim_ratio(trim.MEASURE_CODE) * spread)
        factor = trim.NOMINAL_FACTOR * spread * trim_ratio(code)
        assert 0.78 / 0.972 < factor < 0.97 / 1.047


# MAP
def test_map_known_answer(tmp_path):
    rows = trim.read_map(straight_map(tmp_path))
    assert trim.measured_factor((-35.0, -17.5), rows) == pytest.approx(np.exp(0.35 - 0.2))
    assert trim.measured_factor((-61.0, -30.5), rows) > trim.measured_factor((-19.0, -9.5), rows)


def test_map_averages_the_tones_by_ratio(tmp_path):
    rows = trim.read_map(straight_map(tmp_path))
    # the 8-clock tone reads exp(0.2), the 12-clock tone exp(0.4)
    assert trim.measured_factor((-40.0, -30.0), rows) == pytest.approx(np.exp(0.3))
    assert trim.measured_factor((-60.0, -20.0), rows) == pytest.approx(np.exp(0.3))


def test_map_ignores_check_rows(tmp_path):
    rows = trim.read_map(straight_map(tmp_path, checks=[(3.0, -35.0, -17.5)]))
    assert trim.measured_factor((-35.0, -17.5), rows) == pytest.approx(np.exp(0.35 - 0.2))


def test_map_refuses_a_phase_outside_its_range(tmp_path):
    rows = trim.read_map(straight_map(tmp_path))
    with pytest.raises(ValueError):
        trim.measured_factor((-20.0 + trim.PHASE_MARGIN + 1, -17.5), rows)
    with pytest.raises(ValueError):
        trim.measured_factor((-35.0, -10.0 + trim.PHASE_MARGIN + 1), rows)
    with pytest.raises(ValueError):
        trim.measured_factor((float("nan"), -17.5), rows)
    with pytest.raises(ValueError):
        trim.measured_factor((-35.0,), rows)


def test_map_refuses_bad_files(tmp_path):
    good = straight_map(tmp_path).read_text()
    path = tmp_path / "bad.csv"
    with pytest.raises(FileNotFoundError):
        trim.read_map(tmp_path / "none.csv")
    path.write_text(good.split("\n", 1)[1])
    with pytest.raises(ValueError):
        trim.read_map(path)
    path.write_text(good.replace("-30.0", "x", 1))
    with pytest.raises(ValueError):
        trim.read_map(path)
    path.write_text(map_text([(0.9, -20.0, -10.0), (1.3, -50.0, -25.0)]))
    with pytest.raises(ValueError):
        trim.read_map(path)
    path.write_text(map_text([(1.3, -20.0, -10.0), (1.1, -30.0, -15.0), (0.9, -40.0, -20.0)]))
    with pytest.raises(ValueError):
        trim.measured_factor((-30.0, -15.0), trim.read_map(path))


def test_committed_map_is_usable():
    rows = trim.read_map()
    for slope, _, (low, high) in trim.fit_map(rows):
        assert slope < 0 and high - low > 20
    checks = [row for row in rows if row["role"] == "check"]
    assert {row["code"] for row in checks} == {trim.MEASURE_CODE}
    for row in checks:
        assert trim.measured_factor([row[name] for name in trim.PHASES], rows) > 0
