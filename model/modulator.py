import bisect
import dataclasses
import json
import pathlib

import numpy as np
import scipy.linalg

from model import trim
from model.dwa import Dwa
from model.loop import PERIOD, TRIM_CODES, UNITS, Loop

SUBSTEPS = 32               # per clock period; the falling edge is substep 16
FULL_SCALE = {"hi": 1.2, "lo": 0.6}   # differential peak, volts
IDEAL_GAIN = 1e6
IDEAL_UGF_HZ = 1e11


@dataclasses.dataclass
class Parameters:
    """The loop of one corner and sample, as the block simulations measured it.

    Currents into each virtual ground are given times the resistance of their input path, so
    the first integrator's are in volts at the high range's input and the second's in volts
    at x1. Every voltage is differential.
    """

    tau1: list                  # Rin C1 at each trim code, high range, s
    lo_ratio: float             # input conductance of the low range over the high range's
    units1: list                # step of each DAC1 unit when selected
    base1: float                # DAC1 with no unit selected
    load1: float                # conductance at the first virtual ground over Rin's, high range
    vos1: float                 # ota1's input offset, V
    gain1: float                # ota1's DC gain, V/V
    ugf1_hz: float
    swing1: float               # ota1's linear output range, either side, V
    bend1_x: list               # outputs at which ota1's compression is known, rising from 0, V
    bend1_vg: list              # input that ota1 needs there beyond x / gain1, V
    tau2: list                  # R12 C2 at each trim code, s
    rho: float                  # Rz over R12
    units2: float               # step of one DAC2 unit when selected
    base2: float
    load2: float
    vos2: float
    gain2: float
    ugf2_hz: float
    swing2: float
    bend2_x: list
    bend2_vg: list
    thresholds: list            # comparator k trips above thresholds[k], V
    noise_density: float        # input-referred, V per root Hz
    vref: float                 # vrefp - vrefn at the DACs, V
    select1: float              # a DAC1 unit's current lags its select edge by this, s
    deselect1: float            # and its deselect edge by this, s
    select2: float
    deselect2: float

    def check(self):
        """Raise ValueError unless every parameter has its length, sign and order."""
        lengths = {"tau1": TRIM_CODES, "tau2": TRIM_CODES, "units1": UNITS, "thresholds": UNITS}
        for name, length in lengths.items():
            values = getattr(self, name)
            if not isinstance(values, list) or len(values) != length:
                raise ValueError(f"parameter {name} must be a list of {length} numbers")
        for field in dataclasses.fields(self):
            values = np.atleast_1d(np.asarray(getattr(self, field.name), dtype=float))
            if not np.all(np.isfinite(values)):
                raise ValueError(f"parameter {field.name} is not finite")
        positive = ["tau1", "tau2", "lo_ratio", "load1", "gain1", "ugf1_hz", "swing1", "rho", "load2",
                    "gain2", "ugf2_hz", "swing2", "vref"]
        for name in positive:
            if not np.all(np.asarray(getattr(self, name)) > 0):
                raise ValueError(f"parameter {name} must be positive")
        if self.noise_density < 0:
            raise ValueError("parameter noise_density must not be negative")
        for name in ("select1", "deselect1", "select2", "deselect2"):
            if not 0 <= getattr(self, name) < PERIOD / 2:
                raise ValueError(f"parameter {name} must lie within the half period after the falling edge")
        if not (np.all(np.asarray(self.units1) < 0) and self.units2 < 0 and self.base1 > 0 and self.base2 > 0):
            raise ValueError("the DAC units must pull their virtual ground against the input")
        if not np.all(np.diff(self.thresholds) > 0):
            raise ValueError("the comparator thresholds must rise with k")
        for stage in (1, 2):
            outputs, extra = getattr(self, f"bend{stage}_x"), getattr(self, f"bend{stage}_vg")
            if (not isinstance(outputs, list) or not isinstance(extra, list) or len(outputs) < 2
                    or len(outputs) != len(extra) or outputs[0] != 0 or extra[0] != 0
                    or not np.all(np.diff(outputs) > 0) or not np.all(np.diff(extra) >= 0)):
                raise ValueError(f"parameters bend{stage}_x and bend{stage}_vg must be equal lists from 0, "
                                 "with rising outputs and an extra input that never falls")

    def as_dict(self):
        return {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}

    @classmethod
    def from_dict(cls, values):
        names = [field.name for field in dataclasses.fields(cls)]
        if not isinstance(values, dict) or sorted(values) != sorted(names):
            missing = sorted(set(names) - set(values)) if isinstance(values, dict) else names
            raise ValueError("the parameters need exactly the fields " + ", ".join(names)
                             + (f" (missing {', '.join(missing)})" if missing else ""))
        try:
            parameters = cls(**{name: (list(map(float, value)) if isinstance(value, list) else float(value))
                                for name, value in values.items()})
        except (TypeError, ValueError):
            raise ValueError("every parameter must be a number or a list of numbers") from None
        parameters.check()
        return parameters

    @classmethod
    def ideal(cls, loop=None, factor=None):
        """Ideal op-amps and quantizer on the component values of loop.

        With factor given, every time constant is scaled so that the loop factor is factor at
        every trim code, the prototype's own loop at 1.0.
        """
        loop = loop or Loop()
        r, c = loop.r_scale, loop.c_scale
        tau1, tau2 = [], []
        for code in range(TRIM_CODES):
            part = dataclasses.replace(loop, trim=code)
            scale = 1.0 if factor is None else factor / part.rc_factor()
            tau1.append(loop.rin * r * part.c1 * scale)
            tau2.append(loop.r12 * r * part.c2 * scale)
        return cls(
            tau1=tau1, lo_ratio=2.0, units1=[-2 * loop.rin * loop.vref / loop.ru1] * UNITS,
            base1=UNITS * loop.rin * loop.vref / loop.ru1, load1=1 + UNITS * loop.rin / loop.ru1, vos1=0.0,
            gain1=IDEAL_GAIN, ugf1_hz=IDEAL_UGF_HZ, swing1=10.0, bend1_x=[0.0, 10.0], bend1_vg=[0.0, 0.0],
            bend2_x=[0.0, 10.0], bend2_vg=[0.0, 0.0], tau2=tau2, rho=loop.rz / loop.r12,
            units2=-2 * loop.r12 * loop.vref / loop.ru2, base2=UNITS * loop.r12 * loop.vref / loop.ru2,
            load2=1 + UNITS * loop.r12 / loop.ru2, vos2=0.0, gain2=IDEAL_GAIN, ugf2_hz=IDEAL_UGF_HZ, swing2=10.0,
            thresholds=[(k - 7) * loop.lsb for k in range(UNITS)], noise_density=0.0, vref=loop.vref,
            select1=0.0, deselect1=0.0, select2=0.0, deselect2=0.0)

    def input_offset(self):
        """Differential input at which the loop balances at the mid code, high range, V."""
        mid = self.base1 + np.mean(self.units1) * UNITS / 2
        return float(self.load1 * self.vos1 - mid)


def load(path):
    path = pathlib.Path(path)
    try:
        values = json.loads(path.read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"model parameter file {path.name} is missing") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"model parameter file {path.name} is not JSON: {error}") from None
    return Parameters.from_dict(values)


class Modulator:
    """The loop between clock edges, with each op-amp a finite-gain, single-pole amplifier.

    The state is x1, the first virtual ground vg1, x2 and the voltage on C2. Within a substep
    the input and the DAC currents are constant, so the linear part of each substep is exact.
    Each op-amp's compression is taken at the substep's start, and each output is clipped at
    its linear range after every substep.
    """

    def __init__(self, parameters, code, range_name="hi", dwa_enable=True, seed=None):
        if range_name not in FULL_SCALE:
            raise ValueError(f"range must be hi or lo, not {range_name!r}")
        if code not in range(TRIM_CODES):
            raise ValueError(f"trim code must be 0 to {TRIM_CODES - 1}, not {code!r}")
        self.p = parameters
        self.code = code
        self.range_name = range_name
        self.dwa_enable = dwa_enable
        self.rng = np.random.default_rng(seed) if seed is not None else None
        self.h = PERIOD / SUBSTEPS
        self.transition, self.drive = self._discretise()

    def _system(self):
        """y' = M y + N w, with y = [x1, vg1, x2, vc2] and w = [vin, dac1, dac2, 1, bend1, bend2].

        bend1 and bend2 are the inputs that each op-amp's compression takes at its output.
        """
        p = self.p
        tau1, tau2 = p.tau1[self.code], p.tau2[self.code]
        inlet = 1.0 if self.range_name == "hi" else p.lo_ratio
        g1 = p.load1 - 1 + inlet
        w1, w2 = 2 * np.pi * p.ugf1_hz, 2 * np.pi * p.ugf2_hz
        m = np.zeros((4, 4))
        n = np.zeros((4, 6))
        # ota1
        m[0] = [-w1 / p.gain1, w1, 0, 0]
        n[0] = [0, 0, 0, -w1 * p.vos1, -w1, 0]
        # first virtual ground: tau1 (x1' + vg1') = inlet vin + dac1 - g1 vg1
        m[1] = np.array([0, -g1 / tau1, 0, 0]) - m[0]
        n[1] = np.array([inlet / tau1, 1 / tau1, 0, 0, 0, 0]) - n[0]
        # second virtual ground, algebraic: vg2 (1 + rho load2) = vc2 + rho (x1 + dac2) - x2
        k = 1 / (1 + p.rho * p.load2)
        vg2_y = k * np.array([p.rho, 0, -1, 1])
        vg2_w = k * np.array([0, 0, p.rho, 0, 0, 0])
        # ota2
        m[2] = w2 * vg2_y - np.array([0, 0, w2 / p.gain2, 0])
        n[2] = w2 * vg2_w + np.array([0, 0, 0, -w2 * p.vos2, 0, -w2])
        # C2: tau2 vc2' = x1 + dac2 - load2 vg2
        m[3] = (np.array([1, 0, 0, 0]) - p.load2 * vg2_y) / tau2
        n[3] = (np.array([0, 0, 1, 0, 0, 0]) - p.load2 * vg2_w) / tau2
        return m, n

    def _discretise(self):
        m, n = self._system()
        block = np.zeros((10, 10))
        block[:4, :4] = m * self.h
        block[:4, 4:] = n * self.h
        exact = scipy.linalg.expm(block)
        return exact[:4, :4], exact[:4, 4:]

    def _constant(self, dac1, dac2):
        return self.drive[:, 1] * dac1 + self.drive[:, 2] * dac2 + self.drive[:, 3]

    def _switching(self, old, new, units1):
        """Drive over the substeps after a falling edge in which DAC units are still switching.

        A unit's current turns on select seconds after the edge and off deselect seconds after
        it, so each substep takes the share of its time that each unit was on.
        """
        p = self.p
        stay, on, off = old & new, new & ~old, old & ~new
        latest = max(p.select1, p.deselect1, p.select2, p.deselect2)
        drives = []
        for j in range(int(np.ceil(latest / self.h))):
            start = j * self.h

            def after(delay):
                return min(max((start + self.h - delay) / self.h, 0.0), 1.0)

            def before(delay):
                return min(max((delay - start) / self.h, 0.0), 1.0)

            dac1 = p.base1 + units1 @ stay + after(p.select1) * (units1 @ on) + before(p.deselect1) * (units1 @ off)
            dac2 = p.base2 + p.units2 * (stay.sum() + after(p.select2) * on.sum() + before(p.deselect2) * off.sum())
            drives.append(self._constant(dac1, dac2))
        return drives

    def _clock_drives(self, old, new):
        """Drive of each substep of a clock whose falling edge changes the selection from old to new.

        The drives depend on nothing else, so run works them out once for each pair that it meets.
        """
        p = self.p
        units1 = np.asarray(p.units1)
        old, new = np.array(old, dtype=bool), np.array(new, dtype=bool)
        falling = SUBSTEPS // 2
        switching = self._switching(old, new, units1)
        if len(switching) > SUBSTEPS - falling:
            raise ValueError("the DAC edge delays must lie within the half period after the falling edge")
        before = self._constant(p.base1 + float(old @ units1), p.base2 + int(old.sum()) * p.units2)
        after = self._constant(p.base1 + float(new @ units1), p.base2 + int(new.sum()) * p.units2)
        drives = [before] * falling + switching + [after] * (SUBSTEPS - falling - len(switching))
        return [tuple(drive.tolist()) for drive in drives]

    def run(self, vin, clocks, state=None):
        """Codes of clocks rising edges, with vin(t) the differential input in volts.

        vin is called once with the midpoints of every substep and returns an array. Each
        substep takes y to A y + B w, with A and B from _discretise and w held at the substep's
        input, its DAC drive and the compression of x1 and x2 at its start.
        """
        if not isinstance(clocks, int) or clocks < 1:
            raise ValueError(f"clocks must be a positive whole number, not {clocks!r}")
        p = self.p
        times = (np.arange(clocks * SUBSTEPS) + 0.5) * self.h
        inputs = np.asarray(vin(times), dtype=float)
        if inputs.shape != times.shape or not np.all(np.isfinite(inputs)):
            raise ValueError("vin must give one finite value for every substep")
        if self.rng is not None and p.noise_density > 0:
            inputs = inputs + self.rng.normal(0.0, p.noise_density / np.sqrt(2 * self.h), inputs.shape)
        inputs = inputs.tolist()

        # A and the columns of B
        (a00, a01, a02, a03), (a10, a11, a12, a13), (a20, a21, a22, a23), (a30, a31, a32, a33) = \
            self.transition.tolist()
        g0, g1, g2, g3 = self.drive[:, 0].tolist()
        e0, e1, e2, e3 = self.drive[:, 4].tolist()
        f0, f1, f2, f3 = self.drive[:, 5].tolist()
        bend1, quiet1 = _compression(p.bend1_x, p.bend1_vg)
        bend2, quiet2 = _compression(p.bend2_x, p.bend2_vg)
        swing1, swing2 = float(p.swing1), float(p.swing2)
        thresholds = [float(threshold) for threshold in p.thresholds]

        dwa = Dwa()
        y0, y1, y2, y3 = (0.0,) * 4 if state is None else (float(value) for value in state)
        sel = (0,) * UNITS
        schedules = {}
        codes = np.empty(clocks, dtype=int)
        for clock in range(clocks):
            therm = [int(y2 > threshold) for threshold in thresholds]
            codes[clock] = sum(therm)

            # DAC drives, the selection changing at the falling edge
            new = tuple(dwa.clock(therm, self.dwa_enable)[0])
            key = (sel, new)
            if key not in schedules:
                schedules[key] = self._clock_drives(sel, new)
            sel = new

            start = clock * SUBSTEPS
            for u, (d0, d1, d2, d3) in zip(inputs[start:start + SUBSTEPS], schedules[key]):
                c1 = bend1(y0) if abs(y0) > quiet1 else 0.0
                c2 = bend2(y2) if abs(y2) > quiet2 else 0.0

                # The products are summed in even and odd pairs, the order in which OpenBLAS
                # forms A @ y, so that the codes match those of the matrix form of this update.
                y0, y1, y2, y3 = (
                    (a00 * y0 + a02 * y2) + (a01 * y1 + a03 * y3) + g0 * u + d0 + e0 * c1 + f0 * c2,
                    (a10 * y0 + a12 * y2) + (a11 * y1 + a13 * y3) + g1 * u + d1 + e1 * c1 + f1 * c2,
                    (a20 * y0 + a22 * y2) + (a21 * y1 + a23 * y3) + g2 * u + d2 + e2 * c1 + f2 * c2,
                    (a30 * y0 + a32 * y2) + (a31 * y1 + a33 * y3) + g3 * u + d3 + e3 * c1 + f3 * c2)

                # output clipping
                if y0 > swing1:
                    y0 = swing1
                elif y0 < -swing1:
                    y0 = -swing1
                if y2 > swing2:
                    y2 = swing2
                elif y2 < -swing2:
                    y2 = -swing2
        return codes


def _compression(outputs, extra):
    """Extra input that an op-amp needs at output x, signed as x, and the largest |x| that needs none.

    The extra input is interpolated between the given points as np.interp does, to its last bit.
    """
    outputs, extra = [float(value) for value in outputs], [float(value) for value in extra]
    slopes = [(extra[k + 1] - extra[k]) / (outputs[k + 1] - outputs[k]) for k in range(len(outputs) - 1)]
    quiet = 0
    while quiet + 1 < len(extra) and extra[quiet + 1] == 0:
        quiet += 1
    last, top = outputs[-1], extra[-1]

    def bend(x):
        size = abs(x)
        if size >= last:
            value = top
        else:
            k = bisect.bisect_right(outputs, size) - 1
            value = extra[k] if outputs[k] == size else slopes[k] * (size - outputs[k]) + extra[k]
        return value if x > 0 else -value
    return bend, outputs[quiet]


# MEASUREMENTS
def stepped(levels, full_scale):
    """vin(t) that holds levels[k] (share of full scale) from rising edge k on."""
    levels = np.asarray(levels, dtype=float)

    def vin(times):
        return levels[np.minimum((times // PERIOD).astype(int), len(levels) - 1)] * full_scale
    return vin


def sine(amplitude_dbfs, tone_hz, full_scale):
    peak = 10 ** (amplitude_dbfs / 20) * full_scale

    def vin(times):
        return peak * np.sin(2 * np.pi * tone_hz * times)
    return vin


def trim_code(parameters):
    """Code that the pins-only procedure chooses on this loop (parameters at 27 C and 1.8 V)."""
    levels = [trim.input_level(clock) for clock in range(trim.counted() + 1)]
    modulator = Modulator(parameters, trim.MEASURE_CODE, "hi")
    codes = modulator.run(stepped(levels, FULL_SCALE["hi"]), len(levels))
    phases = trim.response_phases(codes[:trim.counted()])
    factor = trim.measured_factor(phases, trim.read_map())
    return trim.choose_code(factor), phases, factor


def dc_codes(parameters, code, range_name, level, settle, measured):
    modulator = Modulator(parameters, code, range_name)
    codes = modulator.run(stepped([level], FULL_SCALE[range_name]), settle + measured)
    return codes[settle:settle + measured]
