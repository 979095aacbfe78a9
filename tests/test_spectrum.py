import numpy as np
import pytest

from benches import spectrum

CLOCK = 1.536e6
TONE = 5437.5


def tone(length, amplitude_dbfs=-3.0, noise_rms=0.0, hd2_dbc=None, hd3_dbc=None, seed=3):
    n = np.arange(length)
    amplitude = 10 ** (amplitude_dbfs / 20)
    phase = 2 * np.pi * TONE / CLOCK * n
    samples = amplitude * np.sin(phase)
    if hd2_dbc is not None:
        samples += amplitude * 10 ** (hd2_dbc / 20) * np.sin(2 * phase + 0.3)
    if hd3_dbc is not None:
        samples += amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 0.7)
    return samples + np.random.default_rng(seed).normal(0, noise_rms, length)


def expected_sndr(amplitude_dbfs, noise_rms, band=24e3):
    signal = 10 ** (amplitude_dbfs / 10) / 2
    return 10 * np.log10(signal / (noise_rms ** 2 * band / (CLOCK / 2)))


# The window's skirt limits a 2048-point spectrum of a tone off its bin to about 85 dB.
@pytest.mark.parametrize("length, noise_rms", [(8192, 1e-4), (8192, 1e-3), (2048, 3e-4), (2048, 1e-3)])
def test_sndr_of_tone_in_white_noise(length, noise_rms):
    # A 2048-point spectrum holds only about 20 noise bins, so its noise is averaged over draws.
    results = [spectrum.analyse(tone(length, noise_rms=noise_rms, seed=seed), CLOCK, TONE) for seed in range(8)]
    noise = np.mean([10 ** (-result.sndr_db / 10) for result in results])
    assert -10 * np.log10(noise) == pytest.approx(expected_sndr(-3.0, noise_rms), abs=1.0)
    assert results[0].signal_dbfs == pytest.approx(-3.0, abs=0.1)


def test_full_scale_tone_reads_zero_dbfs():
    assert spectrum.analyse(tone(8192, 0.0, 1e-5), CLOCK, TONE).signal_dbfs == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("hd2, hd3", [(-60.0, -80.0), (-80.0, -60.0)])
def test_harmonics_are_told_apart(hd2, hd3):
    result = spectrum.analyse(tone(8192, noise_rms=1e-6, hd2_dbc=hd2, hd3_dbc=hd3), CLOCK, TONE)
    assert result.hd2_dbc == pytest.approx(hd2, abs=0.5)
    assert result.hd3_dbc == pytest.approx(hd3, abs=0.5)
    assert result.sndr_db == pytest.approx(-max(hd2, hd3), abs=0.5)


def test_codes_map_to_full_scale():
    assert list(spectrum.codes_to_fullscale([0, 15, 7])) == pytest.approx([-1.0, 1.0, -1 / 15])


@pytest.mark.parametrize("codes", [[], [0, 16], [-1, 3], [[1, 2], [3, 4]]])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        spectrum.codes_to_fullscale(codes)


@pytest.mark.parametrize("samples", [np.zeros(100), np.full(4096, np.nan), np.zeros(4096)])
def test_garbled_samples_fail(samples):
    with pytest.raises(ValueError):
        spectrum.analyse(samples, CLOCK, TONE)


def test_tone_outside_band_fails():
    with pytest.raises(ValueError):
        spectrum.analyse(tone(4096), CLOCK, 30e3)
