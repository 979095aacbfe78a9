import dataclasses
import json

import numpy as np
import pytest
import scipy.linalg

from benches import spectrum
from model import modulator
from model.dwa import Dwa

CLOCK_HZ = 1 / modulator.PERIOD
TONE_HZ = 5437.5
CLOCKS = 8192
SETTLE = 64


def sndr(codes):
    return spectrum.analyse(spectrum.codes_to_fullscale(codes), CLOCK_HZ, TONE_HZ).sndr_db


def model_sndr(parameters, dwa_enable=True):
    loop = modulator.Modulator(parameters, 5, "hi", dwa_enable=dwa_enable)
    codes = loop.run(modulator.sine(-3, TONE_HZ, modulator.FULL_SCALE["hi"]), SETTLE + CLOCKS)
    return sndr(codes[SETTLE:])


def prototype_codes():
    """Discrete-time prototype, NTF (1 - z^-1)^2, on the same 16-level quantizer."""
    n = np.arange(SETTLE + CLOCKS)
    u = 10 ** (-3 / 20) * np.sin(2 * np.pi * TONE_HZ * n / CLOCK_HZ)
    last, before = 0.0, 0.0
    codes = []
    for sample in u:
        w = sample - 2 * last + before
        code = int(np.clip(np.round((w * 15 + 15) / 2), 0, 15))
        before, last = last, (2 * code - 15) / 15 - w
        codes.append(code)
    return np.array(codes[SETTLE:])


def test_ideal_model_matches_prototype():
    ideal = model_sndr(modulator.Parameters.ideal(factor=1.0))
    assert abs(ideal - sndr(prototype_codes())) < 1.0


def test_sndr_of_tone_with_known_noise():
    rng = np.random.default_rng(3)
    n = np.arange(CLOCKS)
    amplitude, sigma = 0.5, 1e-3
    samples = amplitude * np.sin(2 * np.pi * TONE_HZ * n / CLOCK_HZ) + rng.normal(0, sigma, CLOCKS)
    in_band = sigma ** 2 * spectrum.BAND_HZ / (CLOCK_HZ / 2)
    expected = 10 * np.log10(amplitude ** 2 / 2 / in_band)
    result = spectrum.analyse(samples, CLOCK_HZ, TONE_HZ)
    assert abs(result.sndr_db - expected) < 0.5
    assert abs(result.signal_dbfs - 20 * np.log10(amplitude)) < 0.1


def test_dwa_beats_fixed_selection_with_mismatch():
    rng = np.random.default_rng(11)
    ideal = modulator.Parameters.ideal()
    units = list(np.asarray(ideal.units1) * (1 + 0.01 * rng.standard_normal(modulator.UNITS)))
    mismatched = dataclasses.replace(ideal, units1=units)
    assert model_sndr(mismatched, dwa_enable=True) > model_sndr(mismatched, dwa_enable=False) + 6


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        modulator.load(tmp_path / "parameters.json")


@pytest.mark.parametrize("text", ["{not json", json.dumps({"tau1": [1e-6] * 16}), "[]"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        modulator.load(path)


def test_parameter_of_wrong_sign_fails(tmp_path):
    values = modulator.Parameters.ideal().as_dict()
    values["gain1"] = -1.0
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(ValueError):
        modulator.load(path)


def test_ideal_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(modulator.Parameters.ideal().as_dict()))
    assert modulator.load(path) == modulator.Parameters.ideal()


@pytest.mark.parametrize("select, deselect", [(0.0, 100e-12), (100e-12, 0.0)])
def test_unequal_dac_edges_give_second_harmonic(select, deselect):
    # Each unit that switches lags by half the skew in the same direction, and the number
    # that switch under DWA is 15 less |k1 + k2 - 15|, whose second harmonic is 8A / (3 pi).
    parameters = dataclasses.replace(modulator.Parameters.ideal(), select1=select, deselect1=deselect)
    loop = modulator.Modulator(parameters, 5, "hi")
    codes = loop.run(modulator.sine(-3, TONE_HZ, modulator.FULL_SCALE["hi"]), SETTLE + CLOCKS)
    result = spectrum.analyse(spectrum.codes_to_fullscale(codes[SETTLE:]), CLOCK_HZ, TONE_HZ)
    expected = 20 * np.log10(4 / (3 * np.pi) * abs(deselect - select) / modulator.PERIOD)
    assert abs(result.hd2_dbc - expected) < 1.5


def test_equal_dac_edges_are_a_delay():
    parameters = dataclasses.replace(modulator.Parameters.ideal(), select1=10e-9, deselect1=10e-9)
    assert model_sndr(parameters) > model_sndr(modulator.Parameters.ideal()) - 1.5


def test_compression_lowers_sndr():
    ideal = modulator.Parameters.ideal()
    outputs = [0.0, 0.2, 0.4, 0.6]
    bent = dataclasses.replace(ideal, swing2=0.6, bend2_x=outputs, bend2_vg=[0.0, 0.0, 0.01, 0.05])
    assert model_sndr(bent) < model_sndr(dataclasses.replace(ideal, swing2=0.6)) - 3


@pytest.mark.parametrize("outputs, extra", [([0.0, 0.5, 0.4], [0.0, 0.0, 0.1]), ([0.0, 0.5], [0.0, -0.1]),
                                            ([0.1, 0.5], [0.0, 0.0]), ([0.0], [0.0])])
def test_bad_compression_fails(outputs, extra):
    bad = dataclasses.replace(modulator.Parameters.ideal(), bend1_x=outputs, bend1_vg=extra)
    with pytest.raises(ValueError):
        bad.check()


def stepwise_codes(parameters, vin, clocks):
    """The loop advanced one substep at a time, with the whole input vector of each substep."""
    loop = modulator.Modulator(parameters, 5, "hi")
    m, n = loop._system()
    h, falling = loop.h, modulator.SUBSTEPS // 2
    block = np.zeros((10, 10))
    block[:4, :4] = m * h
    block[:4, 4:] = n * h
    exact = scipy.linalg.expm(block)
    transition, drive = exact[:4, :4], exact[:4, 4:]
    units1 = np.asarray(parameters.units1)
    inputs = vin((np.arange(clocks * modulator.SUBSTEPS) + 0.5) * h)
    dwa = Dwa()
    y = np.zeros(4)
    old = new = np.zeros(modulator.UNITS)
    codes = []
    for clock in range(clocks):
        therm = [int(y[2] > threshold) for threshold in parameters.thresholds]
        codes.append(sum(therm))
        for step in range(modulator.SUBSTEPS):
            if step == falling:
                new = np.array(dwa.clock(therm, True)[0], dtype=float)

            # share of the substep that each unit conducts
            if step < falling:
                shares1 = shares2 = old
            else:
                start, end = (step - falling) * h, (step - falling + 1) * h

                def conducting(select, deselect):
                    turned_on = max(0.0, end - max(start, select)) / h
                    still_on = max(0.0, min(end, deselect) - start) / h
                    return old * new + (new - old * new) * turned_on + (old - old * new) * still_on
                shares1 = conducting(parameters.select1, parameters.deselect1)
                shares2 = conducting(parameters.select2, parameters.deselect2)
            if step == modulator.SUBSTEPS - 1:
                old = new

            bends = [np.sign(y[0]) * np.interp(abs(y[0]), parameters.bend1_x, parameters.bend1_vg),
                     np.sign(y[2]) * np.interp(abs(y[2]), parameters.bend2_x, parameters.bend2_vg)]
            w = [inputs[clock * modulator.SUBSTEPS + step], parameters.base1 + units1 @ shares1,
                 parameters.base2 + parameters.units2 * shares2.sum(), 1.0, *bends]
            y = transition @ y + drive @ w
            y[0] = np.clip(y[0], -parameters.swing1, parameters.swing1)
            y[2] = np.clip(y[2], -parameters.swing2, parameters.swing2)
    return np.array(codes)


def test_loop_matches_stepwise_exponentials():
    rng = np.random.default_rng(5)
    ideal = modulator.Parameters.ideal()
    parameters = dataclasses.replace(
        ideal, units1=list(np.asarray(ideal.units1) * (1 + 0.01 * rng.standard_normal(modulator.UNITS))),
        vos1=1e-3, gain1=6e3, ugf1_hz=37e6, gain2=260.0, ugf2_hz=62e6, vos2=5e-3,
        swing1=0.65, bend1_x=[0.0, 0.3, 0.65], bend1_vg=[0.0, 0.0, 0.002],
        swing2=0.6, bend2_x=[0.0, 0.2, 0.4, 0.6], bend2_vg=[0.0, 0.0, 0.01, 0.05],
        select1=24e-9, deselect1=50e-9, select2=0.4e-9, deselect2=0.0)
    vin = modulator.sine(-1, 20e3, modulator.FULL_SCALE["hi"])
    codes = modulator.Modulator(parameters, 5, "hi").run(vin, 150)
    assert np.array_equal(codes, stepwise_codes(parameters, vin, 150))
