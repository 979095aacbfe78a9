import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dc, measure  # noqa: E402

LEVELS = np.round(np.arange(-0.9, 0.91, 0.1), 2)
SETTLE_CLOCKS = 24          # after each step of the input
MEASURED_CLOCKS = 128       # window error at most 0.2 % of full scale


def level_name(level):
    return f"{'m' if level < 0 else 'p'}{abs(level):.1f}".replace(".", "p")


def main():
    env = dc.environment(extra=())
    code, *_ = dc.trim_search(env)
    print(f"trim_code = {code}")

    per_level = SETTLE_CLOCKS + MEASURED_CLOCKS
    levels = [float(level) for level in LEVELS for _ in range(per_level)] + [float(LEVELS[-1])]
    text = dc.deck(env["header"], env["netlist"], env["vdd"], env["vrefp"], env["vrefn"], env["vcm"], levels,
                   env["range_lo"], code, "transfer.txt")
    _, counts, seconds = dc.simulate("transfer", text, env["vdd"], len(levels))
    worst = 0.0
    for index, level in enumerate(LEVELS):
        start = index * per_level + SETTLE_CLOCKS
        window = counts[start:start + MEASURED_CLOCKS]
        if len(window) != MEASURED_CLOCKS:
            raise dc.BenchError(f"only {len(window)} clocks at input {level}")
        error = measure.code_error_pct(window, float(level))
        worst = max(worst, abs(error))
        print(f"error_{level_name(level)}_pct = {error:.3f}")
    print(f"worst_error_pct = {worst:.3f}")
    print(f"transfer_cpu_s = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (dc.BenchError, ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"transfer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
