import numpy as np
import pytest

from benches import measure


# CODE ERROR
def test_ideal_count_ends_and_middle():
    assert measure.ideal_count(-1) == 0
    assert measure.ideal_count(0) == 7.5
    assert measure.ideal_count(0.3) == pytest.approx(9.75)
    assert measure.ideal_count(-0.6) == pytest.approx(3.0)


def test_code_error_known_answer_and_sign():
    counts = [9, 10] * 128                      # mean 9.5 against 9.75 at +0.3
    assert measure.code_error_pct(counts, 0.3) == pytest.approx(-0.25 / 7.5 * 100)
    assert measure.code_error_pct(counts, -0.3) == pytest.approx((9.5 - 5.25) / 7.5 * 100)


def test_code_error_rejects_bad_counts():
    with pytest.raises(ValueError):
        measure.code_error_pct([], 0.3)
    with pytest.raises(ValueError):
        measure.code_error_pct([3, 16], 0.3)
    with pytest.raises(ValueError):
        measure.ideal_count(1.2)


# MEAN CODE FROM WAVEFORMS
def test_sample_counts_reads_binary_weights():
    time = np.linspace(0, 4, 401)
    vdd = 1.8
    # code 5 (0101) until t = 2, then 10 (1010)
    late = time >= 2
    bits = [np.where(late, 0, vdd), np.where(late, vdd, 0), np.where(late, 0, vdd), np.where(late, vdd, 0)]
    assert list(measure.sample_counts(time, bits, [1.0, 3.0], vdd)) == [5, 10]


def test_sample_counts_refuses_undecided_bit_and_outside_window():
    time = np.linspace(0, 1, 11)
    bits = [np.full(11, 0.9)] + [np.zeros(11)] * 3
    with pytest.raises(ValueError):
        measure.sample_counts(time, bits, [0.5], 1.8)
    with pytest.raises(ValueError):
        measure.sample_counts(time, [np.zeros(11)] * 4, [1.5], 1.8)


# POWER AVERAGE
def test_average_power_known_answer():
    time = np.linspace(0, 10e-6, 1001)
    vdd = np.full_like(time, 1.8)
    # 100 uA for the first half of the window, 300 uA for the second: 200 uA mean
    current = -np.where(time < 6e-6, 100e-6, 300e-6)
    refp = (np.full_like(time, 1.3), np.full_like(time, -10e-6))
    refn = (np.full_like(time, 0.1), np.full_like(time, 10e-6))
    rails = {"vdd": (vdd, current), "vrefp": refp, "vrefn": refn}
    power = measure.average_power(time, rails, 2e-6, 10e-6)
    assert power == pytest.approx(1.8 * 200e-6 + 1.3 * 10e-6 - 0.1 * 10e-6, rel=2e-3)


def test_average_power_sign_and_window():
    time = np.linspace(0, 1e-6, 101)
    rails = {"vdd": (np.full_like(time, 1.8), np.full_like(time, 1e-4))}
    assert measure.average_power(time, rails, 0, 1e-6) == pytest.approx(-1.8e-4)
    with pytest.raises(ValueError):
        measure.average_power(time, rails, 0, 2e-6)
    with pytest.raises(ValueError):
        measure.average_power(time, {}, 0, 1e-6)


# WRDATA FILES
def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) i(vdd)\n 0 1 2\n 1e-9 1.5 2.5\n")
    data = measure.read_wrdata(path, ["v(a)", "i(vdd)"])
    assert data["v(a)"][1] == 1.5 and data["time"][1] == 1e-9


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 0 1\n 1\n",
                                  " time v(b)\n 0 1\n 1 2\n", " time v(a)\n 1 1\n 0 2\n",
                                  " time v(a)\n 0 1\n 1 nan\n"])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])
