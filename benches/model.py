import dataclasses
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import characterise, dc, ngspice, spectrum  # noqa: E402
from model import modulator, trim  # noqa: E402

TONE_HZ = 5437.5            # 29 cycles in 8192 clocks
CLOCKS = 8192
SETTLE_CLOCKS = 64
NOISE_SEED = 1000           # added to the sample's seed


class ModelError(RuntimeError):
    pass


def option(name, default, kind):
    text = os.environ.get(f"SIGNOFF_{name}", default)
    try:
        return kind(float(text)) if kind is int else kind(text)
    except ValueError:
        raise ModelError(f"{name.lower()} must be a number, not {text!r}") from None


def settings():
    amplitude = option("AMP", "-3", float)
    if not np.isfinite(amplitude) or amplitude > 0:
        raise ModelError(f"amp is in dBFS and must be a finite number no higher than 0, not {amplitude}")
    code = os.environ.get("SIGNOFF_CODE", "")
    if code:
        code = option("CODE", code, int)
        if code not in range(modulator.TRIM_CODES):
            raise ModelError(f"code must be 0 to {modulator.TRIM_CODES - 1}, not {code}")
    else:
        code = None
    flags = {}
    for name in ("NOISE", "DWA"):
        value = os.environ.get(f"SIGNOFF_{name}", "1")
        if value not in ("0", "1", "0.0", "1.0"):
            raise ModelError(f"{name.lower()} must be 0 or 1, not {value!r}")
        flags[name.lower()] = value.startswith("1")
    return amplitude, code, flags


def parameters_at(env, header, vdd, tag):
    parameters, seconds = characterise.characterise(env["dir"], header, env["netlist"], vdd, env["vrefp"],
                                                    env["vrefn"], env["vcm"], trim.MEASURE_CODE, tag)
    characterise.save(parameters, pathlib.Path(env["dir"]) / f"{tag}_parameters.json")
    return parameters, seconds


def corner_parameters(env):
    """Parameters at the corner and for the trim procedure, and the CPU time they took.

    The procedure runs at 27 C and 1.8 V. Away from that condition the corner's loop is moved
    there by the ratio of the kit's unit resistor and ctrim cell at the two conditions, and
    keeps the corner's op-amps, because a second characterisation would double the bench's time.
    """
    parameters, seconds = parameters_at(env, env["header"], env["vdd"], "corner")
    if env["temp"] == dc.TRIM_TEMP and env["vdd"] == dc.TRIM_VDD:
        return parameters, parameters, seconds
    header = pathlib.Path(env["dir"]) / "trim_header.spice"
    header.write_text(dc.trim_header(pathlib.Path(env["header"]).read_text()))
    resistor, cells = dc.passives(env["header"], env["netlist"], env["vdd"], env["vcm"], "passives")
    resistor_27, cells_27 = dc.passives(header, env["netlist"], dc.TRIM_VDD, env["vcm"], "passives_27")
    ratio = resistor_27 * cells_27 / (resistor * cells)
    at_trim = dataclasses.replace(parameters, tau1=(np.asarray(parameters.tau1) * ratio).tolist(),
                                  tau2=(np.asarray(parameters.tau2) * ratio).tolist())
    at_trim.check()
    characterise.save(at_trim, pathlib.Path(env["dir"]) / "trim_parameters.json")
    return parameters, at_trim, seconds


def tone(parameters, code, range_name, amplitude, seed, dwa_enable=True):
    loop = modulator.Modulator(parameters, code, range_name, dwa_enable=dwa_enable, seed=seed)
    codes = loop.run(modulator.sine(amplitude, TONE_HZ, modulator.FULL_SCALE[range_name]), SETTLE_CLOCKS + CLOCKS)
    return spectrum.analyse(spectrum.codes_to_fullscale(codes[SETTLE_CLOCKS:]), 1 / modulator.PERIOD, TONE_HZ)


def main():
    env = dc.environment(extra=(), range_lo=False)
    amplitude, fixed_code, flags = settings()
    # the nominal run has no sample and an empty seed
    seed = (option("SEED", "0", int) if os.environ.get("SIGNOFF_SEED") else 0) + NOISE_SEED
    parameters, at_trim, seconds = corner_parameters(env)
    if fixed_code is None:
        code, phases, factor = modulator.trim_code(at_trim)
        print(f"trim_measured_factor = {factor:.4f}")
    else:
        code = fixed_code
    print(f"trim_code = {code}")
    print(f"ota1_gain_db = {20 * np.log10(parameters.gain1):.2f}")
    print(f"ota1_ugf_mhz = {parameters.ugf1_hz / 1e6:.2f}")
    print(f"ota1_swing_v = {parameters.swing1:.3f}")
    print(f"ota2_gain_db = {20 * np.log10(parameters.gain2):.2f}")
    print(f"ota2_ugf_mhz = {parameters.ugf2_hz / 1e6:.2f}")
    print(f"ota2_swing_v = {parameters.swing2:.3f}")
    print(f"rho = {parameters.rho:.4f}")
    print(f"noise_nv_rthz = {parameters.noise_density * 1e9:.2f}")
    print(f"offset_mv = {parameters.input_offset() * 1e3:.3f}")
    units = np.asarray(parameters.units1)
    print(f"unit_sigma_pct = {100 * np.std(units, ddof=1) / abs(np.mean(units)):.4f}")
    print(f"characterise_cpu_s = {seconds:.1f}")

    noise_seed = seed if flags["noise"] else None
    for range_name in ("hi", "lo"):
        result = tone(parameters, code, range_name, amplitude, noise_seed, flags["dwa"])
        print(f"sndr_{range_name}_db = {result.sndr_db:.2f}")
        print(f"hd2_{range_name}_dbc = {result.hd2_dbc:.2f}")
        print(f"hd3_{range_name}_dbc = {result.hd3_dbc:.2f}")
        title = f"model, {env['corner']}, {range_name} range, {amplitude:g} dBFS, code {code}"
        spectrum.plot(result, pathlib.Path(env["dir"]) / f"spectrum_{range_name}.png", title)
    print(f"bench_cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, characterise.CharacteriseError, dc.BenchError, ValueError, FileNotFoundError,
            RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
