import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402

# Bounds on the live current of each output. The reference sets 5.1 uA at tt, and
# I = 2 (1 - 1/sqrt(K))^2 / (mu Cox W/L R^2) moves with the resistor's spread and with
# mobility over temperature: 3.35 uA at ss_cold up to 7.76 uA at ff_hot (ff, 105 C, low
# passives) over the seven corners. The bounds leave about 25 % beyond both ends, and a
# reference that never starts sits at a few nA.
I_LIVE_MIN = 2.5e-6
I_LIVE_MAX = 10e-6

BAND = 0.10                 # settled within 10 % of the live value
WINDOW = 100e-6             # judged up to the ramp end plus this
OUTPUTS = ("ib1", "ib2")
LIVE_FILE = "live.txt"
WAVE_FILE = "startup.txt"


class StartupError(RuntimeError):
    pass


class NotSettled(StartupError):
    """The current was still outside the band at the end of the window."""


# LIVE VALUE
def check_live(current, low=I_LIVE_MIN, high=I_LIVE_MAX):
    """The live current, if it lies within the design's bounds."""
    if not np.isfinite(current) or not low <= current <= high:
        raise StartupError(
            f"live current {current * 1e6:.3f} uA lies outside {low * 1e6:g} to {high * 1e6:g} uA")
    return float(current)


# SETTLING
def settling_time(time, current, final, ramp_end, window=WINDOW, band=BAND):
    """Seconds from the ramp end to the last time the current lies outside the band.

    The band is final * (1 +- band), judged from the start up to ramp_end + window. A
    current still outside the band at the end of the window has not settled and raises.
    The entry into the band is interpolated between samples, and the result is floored at 0.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise StartupError("waveform must be two equal one-dimensional arrays")
    if not final > 0:
        raise StartupError(f"final value {final!r} is not a positive current")
    stop = ramp_end + window
    if time[0] > ramp_end or time[-1] < stop * (1 - 1e-9):
        raise StartupError(
            f"waveform covers {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, not the ramp end "
            f"{ramp_end * 1e6:g} us to {stop * 1e6:g} us")

    inside = time < stop
    grid = np.append(time[inside], stop)
    values = np.append(current[inside], np.interp(stop, time, current))
    error = np.abs(values - final) - band * final
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(grid) - 1:
        raise NotSettled(
            f"current {values[-1] * 1e6:.3f} uA at {stop * 1e6:g} us is still outside "
            f"{band:.0%} of {final * 1e6:.3f} uA, so the bias never settled")

    # the band edge lies between the last sample outside and the next one
    fraction = error[last] / (error[last] - error[last + 1])
    entry = grid[last] + fraction * (grid[last + 1] - grid[last])
    return max(0.0, float(entry - ramp_end))


def worst_settling(time, currents, finals, ramp_end, window=WINDOW, band=BAND):
    """Latest settling time over the outputs, in seconds."""
    if set(currents) != set(finals):
        raise StartupError("outputs and live values do not match")
    return max(settling_time(time, currents[name], finals[name], ramp_end, window, band)
               for name in currents)


# SIMULATION OUTPUT
def read_live(path):
    """Live current of each output, and the ramp length, from the operating point.

    The file holds one row, which measure.read_wrdata refuses, so it is read here.
    """
    path = pathlib.Path(path)
    names = ["i_live1", "i_live2", "ramp_end"]
    try:
        lines = path.read_text().split("\n")
    except OSError:
        raise StartupError(f"no operating point at {path.name}") from None
    lines = [line.split() for line in lines if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or any(n not in lines[0] for n in names):
        raise StartupError(f"{path.name} is garbled")
    try:
        row = [float(word) for word in lines[1]]
    except ValueError:
        raise StartupError(f"{path.name} has a value that is not a number") from None
    data = {name: row[lines[0].index(name)] for name in names}
    if not all(np.isfinite(value) for value in data.values()):
        raise StartupError(f"{path.name} is garbled")
    ramp_end = data["ramp_end"]
    if not ramp_end > 0:
        raise StartupError(f"ramp length {ramp_end!r} is not positive")
    finals = {"ib1": data["i_live1"], "ib2": data["i_live2"]}
    return finals, ramp_end


def read_wave(path):
    try:
        data = measure.read_wrdata(path, ["time", *OUTPUTS])
    except (OSError, ValueError) as error:
        raise StartupError(str(error)) from None
    return data["time"], {name: data[name] for name in OUTPUTS}


def measure_run(folder):
    """Settling time in us and the lower live current in uA for one run folder."""
    folder = pathlib.Path(folder)
    finals, ramp_end = read_live(folder / LIVE_FILE)
    for name, value in finals.items():
        try:
            check_live(value)
        except StartupError as error:
            raise StartupError(f"{name}: {error}") from None
    time, currents = read_wave(folder / WAVE_FILE)
    t90 = worst_settling(time, currents, finals, ramp_end)
    return t90 * 1e6, min(finals.values()) * 1e6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        t90_us, i_live_ua = measure_run(folder)
    except NotSettled as error:
        # The run worked and the bias did not start, so the figure must fail its row rather than
        # void the run. The window length is printed as a lower bound of the settling time.
        print(f"not settled: {error}", file=sys.stderr)
        print(f"t90_us = {WINDOW * 1e6:.4g}")
        print("settled = 0")
        return 0
    except StartupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"t90_us = {t90_us:.4g}")
    print(f"i_live_ua = {i_live_ua:.4g}")
    print("settled = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
