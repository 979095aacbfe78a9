import dataclasses

import numpy as np

CLOCK_HZ = 1.536e6
PERIOD = 1 / CLOCK_HZ
UNITS = 15
TRIM_CODES = 16

# ctrim: 3.75 pF fixed and 0.22875, 0.4575, 0.915, 1.83 pF switched, per 5 pF cell
TRIM_FIXED = 0.75
TRIM_STEP = 0.04575
# C1 of seven 5 pF cells puts the loop at 0.85 of the prototype
C1_CELLS = 7
C1_AT_085 = 35e-12


def trim_ratio(code):
    if code not in range(TRIM_CODES):
        raise ValueError(f"rc_trim code must be 0 to {TRIM_CODES - 1}, got {code!r}")
    return TRIM_FIXED + TRIM_STEP * code


@dataclasses.dataclass
class Loop:
    """Component values of the loop, per side, with every common mode at vcm."""

    rin: float = 40e3
    ru1: float = 600e3
    c1_cell: float = 5e-12      # one ctrim cell; C1 is seven cells per side
    r12: float = 42.86e3
    c2_cell: float = 5e-12      # C2 is two cells per side
    rz: float = 36e3
    ru2: float = 1.2e6
    vref: float = 1.2           # vrefp - vrefn
    lsb: float = 0.08           # comparator threshold step, differential
    dac_delay: float = 0.5      # DAC update after the decision, in clock periods
    r_scale: float = 1.0        # resistor spread of the part
    c_scale: float = 1.0        # capacitor spread of the part
    trim: int = 5

    @property
    def c1(self):
        return C1_CELLS * self.c1_cell * trim_ratio(self.trim) * self.c_scale

    @property
    def c2(self):
        return 2 * self.c2_cell * trim_ratio(self.trim) * self.c_scale

    def rc_factor(self):
        """Loop time constants as a share of the prototype's."""
        return 0.85 * self.r_scale * self.c1 / C1_AT_085

    def full_scale(self):
        """Differential input that balances all 15 units, the peak of the range."""
        return self.vref * self.rin / self.ru1 * UNITS

    def simulate(self, vin, substeps=32, state=(0.0, 0.0), count=7):
        """Run the loop on a differential input sampled substeps times a clock period.

        Returns the count of ones at each rising clock edge. Between substeps every current
        is constant, so x1 is linear and the charge on C2 is quadratic in time.
        """
        vin = np.asarray(vin, dtype=float)
        if vin.ndim != 1 or len(vin) % substeps or not np.all(np.isfinite(vin)):
            raise ValueError("vin must be a finite 1-D array of whole clock periods")
        rin, ru1 = self.rin * self.r_scale, self.ru1 * self.r_scale
        r12, rz, ru2 = self.r12 * self.r_scale, self.rz * self.r_scale, self.ru2 * self.r_scale
        c1, c2 = self.c1, self.c2
        h = PERIOD / substeps
        delay = int(round(self.dac_delay * substeps))
        thresholds = (np.arange(UNITS) - 7) * self.lsb
        x1, q = state
        applied, pending = count, count
        counts = []
        for n in range(len(vin)):
            phase = n % substeps
            if phase == 0:
                x2 = rz * (x1 / r12 + self.vref * (UNITS - 2 * applied) / ru2) + q
                pending = int(np.sum(x2 > thresholds))
                counts.append(pending)
            if phase == delay:
                applied = pending
            i1 = vin[n] / rin + self.vref * (UNITS - 2 * applied) / ru1
            slope = i1 / c1
            i2 = x1 / r12 + self.vref * (UNITS - 2 * applied) / ru2
            q += (i2 * h + slope * h * h / (2 * r12)) / c2
            x1 += slope * h
        return np.array(counts)
