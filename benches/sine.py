import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dc, spectrum  # noqa: E402

TONE_HZ = 5437.5            # 29 cycles in 8192 clocks
SETTLE_CLOCKS = 64
# On the schematic core at tt over 2048 clocks (make sine SCHEMATIC=1), reltol 1e-4 and a 25 ns
# step gave 77.72 dB where the dc bench's 1e-3 and 50 ns gave 79.24 dB, so tone runs are tighter.
RELTOL = 1e-4
MAX_STEP = 25e-9


def settings():
    """Clocks, amplitude and the simulator's tolerance settings."""
    try:
        clocks = int(float(os.environ.get("SIGNOFF_CLOCKS", "2048")))
        amplitude = float(os.environ.get("SIGNOFF_AMP", "-3"))
        max_step = float(os.environ.get("SIGNOFF_MAX_STEP") or MAX_STEP)
        reltol = float(os.environ.get("SIGNOFF_RELTOL") or RELTOL)
    except ValueError as error:
        raise dc.BenchError(f"clocks, amp, max_step and reltol must be numbers: {error}") from None
    if clocks < 512:
        raise dc.BenchError(f"clocks must be at least 512, not {clocks}")
    if amplitude > 0:
        raise dc.BenchError(f"amp is in dBFS and must not exceed 0, not {amplitude}")
    if not 0 < max_step <= dc.MAX_STEP:
        raise dc.BenchError(f"max_step must be above 0 and at most {dc.MAX_STEP:g} s, not {max_step:g}")
    if not 1e-6 <= reltol <= 1e-3:
        raise dc.BenchError(f"reltol must lie within 1e-6 to 1e-3, not {reltol:g}")
    return clocks, amplitude, max_step, reltol


def sine_sources(vcm, full_scale, amplitude_dbfs):
    """Input pin sources of the two sides, a tone at amplitude_dbfs of the range's full scale."""
    peak = 10 ** (amplitude_dbfs / 20) * full_scale / 2
    return f"sin({vcm} {peak:.6g} {TONE_HZ})", f"sin({vcm} {-peak:.6g} {TONE_HZ})"


def main():
    env = dc.environment(extra=())
    clocks, amplitude, max_step, reltol = settings()
    code, *_ = dc.trim_search(env)
    print(f"trim_code = {code}")

    total = SETTLE_CLOCKS + clocks + 1
    sources = sine_sources(env["vcm"], dc.FULL_SCALE[env["range_lo"]], amplitude)
    text = dc.deck(env["header"], env["netlist"], env["vdd"], env["vrefp"], env["vrefn"], env["vcm"], [0.0] * total,
                   env["range_lo"], code, "sine.txt", inputs=sources, max_step=max_step, reltol=reltol)
    _, counts, seconds = dc.simulate("sine", text, env["vdd"], total)
    codes = counts[SETTLE_CLOCKS:SETTLE_CLOCKS + clocks]
    if len(codes) != clocks:
        raise dc.BenchError(f"only {len(codes)} measured clocks")
    np.savetxt(pathlib.Path(env["dir"]) / "codes.txt", codes, fmt="%d")

    result = spectrum.analyse(spectrum.codes_to_fullscale(codes), 1 / dc.PERIOD, TONE_HZ)
    title = f"transistors, {env['corner']}, {clocks} clocks, code {code}"
    spectrum.plot(result, pathlib.Path(env["dir"]) / "spectrum.png", title)
    print(f"signal_dbfs = {result.signal_dbfs:.2f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"hd2_dbc = {result.hd2_dbc:.2f}")
    print(f"hd3_dbc = {result.hd3_dbc:.2f}")
    print(f"max_step_ns = {max_step * 1e9:g}")
    print(f"reltol = {reltol:g}")
    print(f"sine_cpu_s = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (dc.BenchError, ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"sine bench failed: {error}", file=sys.stderr)
        sys.exit(1)
