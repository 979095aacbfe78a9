import numpy as np
import pytest

from benches import characterise


def edge_waveform(select_tau, deselect_tau):
    """Current of a unit whose steps settle exponentially after each select edge."""
    time = np.linspace(0, characterise.EDGE_STOP, 200001)
    select = characterise.SEL_START + characterise.SEL_EDGE / 2
    deselect = select + characterise.SEL_EDGE + characterise.SEL_WIDTH
    current = np.full_like(time, 2e-6)
    on = (time >= select) & (time < deselect)
    current[on] = 2e-6 - 4e-6 * (1 - np.exp(-(time[on] - select) / select_tau))
    level = current[on][-1]
    off = time >= deselect
    current[off] = 2e-6 + (level - 2e-6) * np.exp(-(time[off] - deselect) / deselect_tau)
    return time, current


@pytest.mark.parametrize("select_tau, deselect_tau", [(5e-9, 8e-9), (8e-9, 5e-9)])
def test_transitions_read_each_edge_delay(select_tau, deselect_tau):
    # a settling exponential lags a step at its start by exactly its time constant
    select, deselect = characterise.transitions(*edge_waveform(select_tau, deselect_tau))
    assert select == pytest.approx(select_tau, rel=1e-3)
    assert deselect == pytest.approx(deselect_tau, rel=1e-3)


def test_transitions_refuse_a_unit_that_does_not_return():
    time, current = edge_waveform(5e-9, 5e-9)
    current[time > characterise.SEL_START + characterise.SEL_WIDTH] = -2e-6
    with pytest.raises(characterise.CharacteriseError):
        characterise.transitions(time, current)


def write_sweep(path, vg, x):
    rows = np.column_stack([np.zeros_like(vg), vg, np.zeros_like(x), x])
    np.savetxt(path, rows)


def test_output_range_and_compression(tmp_path):
    # gain 100 up to 0.4 V, 50 to 0.6 V, then saturated
    x = np.array([0.0, 0.2, 0.4, 0.5, 0.6, 0.61, 0.615])
    vg = np.array([0.0, 0.002, 0.004, 0.006, 0.008, 0.1, 0.2])
    write_sweep(tmp_path / "sweep.txt", vg, x)
    swing, outputs, extra = characterise.output_range(tmp_path / "sweep.txt", gain=1000.0)
    assert swing == pytest.approx(0.6)
    assert outputs[-1] == pytest.approx(0.6)
    # 0.2 V at half the gain needs 0.2 / 500 - 0.2 / 1000 more input
    assert np.interp(0.6, outputs, extra) == pytest.approx(0.2 / 1000, rel=1e-6)
    assert np.interp(0.4, outputs, extra) == pytest.approx(0.0, abs=1e-12)


def test_output_range_without_saturation_fails(tmp_path):
    x = np.linspace(0, 0.8, 9)
    write_sweep(tmp_path / "sweep.txt", x / 100, x)
    with pytest.raises(characterise.CharacteriseError):
        characterise.output_range(tmp_path / "sweep.txt", gain=1000.0)


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.output_range(tmp_path / "sweep.txt", gain=1000.0)
