import dataclasses

import numpy as np

UNITS = 15
BAND_HZ = 24e3
TONE_BINS = 4               # half-width of the tone under the window
HARMONIC_BINS = 3           # narrower, so that a short record keeps HD2 clear of the tone
DC_BINS = 3                 # bins at DC left out of the noise


@dataclasses.dataclass
class Spectrum:
    frequency: np.ndarray   # Hz
    power_dbfs: np.ndarray  # per bin, a full-scale sine at 0 dBFS
    signal_dbfs: float
    sndr_db: float
    hd2_dbc: float
    hd3_dbc: float


def blackman_harris(length):
    n = np.arange(length)
    a0, a1, a2, a3 = 0.35875, 0.48829, 0.14128, 0.01168
    return (a0 - a1 * np.cos(2 * np.pi * n / length) + a2 * np.cos(4 * np.pi * n / length)
            - a3 * np.cos(6 * np.pi * n / length))


def codes_to_fullscale(codes):
    """Output codes 0 to 15 as a share of full scale, -1 to +1."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or np.any((codes < 0) | (codes > UNITS)):
        raise ValueError("codes must be a non-empty sequence of values 0 to 15")
    return (2 * codes - UNITS) / UNITS


def analyse(samples, clock_hz, tone_hz, band_hz=BAND_HZ):
    """SNDR, HD2 and HD3 of a tone in samples given as a share of full scale.

    The samples are windowed (Blackman-Harris), so the tone need not fall on a bin. Noise and
    distortion are every in-band bin outside DC and the tone, scaled to the whole band.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 256 or not np.all(np.isfinite(samples)):
        raise ValueError("need at least 256 finite samples")
    if not 0 < tone_hz < band_hz < clock_hz / 2:
        raise ValueError(f"tone {tone_hz} Hz must lie inside the band {band_hz} Hz below half the clock")
    length = len(samples)
    window = blackman_harris(length)
    window /= np.sqrt(np.mean(window ** 2))
    power = np.abs(np.fft.rfft((samples - np.mean(samples)) * window) / length * 2) ** 2 / 2
    frequency = np.fft.rfftfreq(length, 1 / clock_hz)
    resolution = clock_hz / length
    in_band = frequency <= band_hz

    def bins_of(hz, width=TONE_BINS):
        centre = int(round(hz / resolution))
        return np.arange(max(centre - width, 0), min(centre + width + 1, len(power)))

    tone = bins_of(tone_hz)
    if tone[0] < DC_BINS:
        raise ValueError(f"tone {tone_hz} Hz is too close to DC for {length} samples")
    signal = float(np.sum(power[tone]))
    if signal <= 0:
        raise ValueError("no tone in the samples")

    excluded = np.zeros(len(power), dtype=bool)
    excluded[:DC_BINS] = True
    excluded[tone] = True
    rest = in_band & ~excluded
    if rest.sum() < 4:
        raise ValueError(f"{length} samples leave too few bins in the band")
    noise_and_distortion = float(np.mean(power[rest])) * (in_band.sum() - DC_BINS)
    harmonics = {order: float(np.sum(power[np.setdiff1d(bins_of(order * tone_hz, HARMONIC_BINS), tone)]))
                 for order in (2, 3) if order * tone_hz <= band_hz}

    def dbc(order):
        return 10 * np.log10(harmonics[order] / signal) if order in harmonics else float("nan")

    with np.errstate(divide="ignore"):
        power_dbfs = 10 * np.log10(power / 0.5)
    return Spectrum(frequency, power_dbfs, 10 * np.log10(signal / 0.5),
                    10 * np.log10(signal / noise_and_distortion), dbc(2), dbc(3))


def plot(spectrum, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(spectrum.frequency[1:], spectrum.power_dbfs[1:], linewidth=0.7)
    axes.axvline(BAND_HZ, color="gray", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS per bin")
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(f"{title}: SNDR {spectrum.sndr_db:.1f} dB, HD3 {spectrum.hd3_dbc:.1f} dBc", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
