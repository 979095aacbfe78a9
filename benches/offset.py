import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngspice, sources  # noqa: E402

UNITS = 15
CODES = (7, 8)
RU_OVER_RIN = 15            # hi range, Ru1 = 15 Rin
SERVO_GAIN = 1e3            # differential input per volt of differential output
RON_DRIVE = 0.3             # volts across the range switch test banks
MAX_OUT_DIFF = 1e-3         # servo residue allowed at the op-amp outputs, volts
OUT_CM_WINDOW = (0.55, 0.85)

# bench source impedances, ohms
R_SUPPLY = 1.0
R_REFERENCE = 10.0
R_VCM = 100.0
R_INPUT = 50.0
R_STATIC = 100.0


class BenchError(RuntimeError):
    pass


# DAC ROTATION AND REFERRAL
def positions():
    """Every (code, start) pair that the DWA pointer visits, 30 in all."""
    return [(code, start) for code in CODES for start in range(UNITS)]


def selected_units(code, start, units=UNITS):
    if not 0 <= code <= units or not 0 <= start < units:
        raise ValueError(f"code {code} from unit {start} does not fit {units} units")
    return {(start + k) % units for k in range(code)}


def ideal_input(code, span, units=UNITS, ratio=RU_OVER_RIN):
    """Differential input that balances `code` selected units of an ideal DAC.

    A selected unit pulls vgp toward vrefn and vgn toward vrefp, so code 0 balances the
    most negative input. With Ru = 15 Rin the ends are -span and +span.
    """
    return (2 * code - units) * span / ratio


def offset_mv(inputs, span):
    """Signed input offset in mV: mean over the rotation of measured less ideal input.

    `inputs` maps every (code, start) of positions() to the differential input in volts
    at which the integrator's net input current is zero. A positive result means the
    modulator needs a positive input to reach the ideal code.
    """
    missing = [key for key in positions() if key not in inputs]
    if missing:
        raise ValueError(f"{len(missing)} of {len(positions())} DAC positions have no result, first {missing[0]}")
    errors = []
    for code, start in positions():
        value = inputs[(code, start)]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"result of code {code} from unit {start} is {value!r}")
        errors.append(value - ideal_input(code, span))
    return 1e3 * float(np.mean(errors))


# NGSPICE OUTPUT
def figure_name(code, start):
    return f"vd_c{code}_s{start}"


def read_figures(text, names):
    """Values printed as `name = number` for every name asked, last print winning."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        if name in names:
            try:
                found[name] = float(word)
            except ValueError:
                raise ValueError(f"{name} is printed as {word!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value for {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ValueError(f"{', '.join(bad)} is not finite")
    return found


def read_inputs(text):
    names = [figure_name(code, start) for code, start in positions()]
    values = read_figures(text, names)
    return {(code, start): values[figure_name(code, start)] for code, start in positions()}


# DECK
def environment():
    names = ["DIR", "HEADER", "NETLIST", "VDD", "VREFP", "VREFN", "VCM"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    env = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("vdd", "vrefp", "vrefn", "vcm"):
        env[name] = float(env[name])
    return env


def deck(header, netlist, vdd, vrefp, vrefn, vcm):
    sel = " ".join(f"sel{unit}" for unit in range(UNITS - 1, -1, -1))
    lines = [
        "ota1 and input-resistor offset in the first integrator",
        f".include {header}",
        f".include {netlist}",
        "",
        *sources.rail_lines(vdd, vrefp, vrefn, vcm, R_SUPPLY, R_REFERENCE, R_VCM),
        "",
        "* BIAS",
        "* ota1 runs on the bias block's current at the corner, as in the modulator.",
        "xbias ibias ib2 vdd 0 bias",
        "",
        "* SERVO",
        "* A bench amplifier sets the differential input so that the op-amp outputs stay balanced,",
        "* which is the DC state of the integrator inside the modulator loop.",
        f"eservo servo 0 outn outp {SERVO_GAIN}",
        "einp vinp_source vcm_source servo 0 0.5",
        "einn vinn_source vcm_source servo 0 -0.5",
        f"rinp vinp_source vinp {R_INPUT}",
        f"rinn vinn_source vinn {R_INPUT}",
        f"vrange range_source 0 0",
        f"rrange range_source range_lo {R_STATIC}",
    ]
    for unit in range(UNITS):
        lines += [f"vsel{unit} sel{unit}_source 0 0", f"rsel{unit} sel{unit}_source sel{unit} {R_STATIC}"]
    lines += [
        "",
        "* FIRST INTEGRATOR",
        f"xint vinp vinn vgp vgn outp outn {sel} range_lo vrefp vrefn vcm ibias vdd 0 integ1",
        "* R12 ends on the second virtual ground, which sits at vcm",
        "rloadp outp vcm_source 42.9k",
        "rloadn outn vcm_source 42.9k",
        "",
        "* RANGE SWITCH ON-RESISTANCE",
        "* Two spare input banks, one in each range, with the virtual ground held at vcm.",
        f"vronhi ron_hi_in 0 {vcm + RON_DRIVE}",
        "vmhi ron_hi_vg vcm_source 0",
        "xronhi ron_hi_in ron_hi_vg ron_hi_sel vdd 0 rin",
        "vronhisel ron_hi_sel 0 0",
        f"vronlo ron_lo_in 0 {vcm + RON_DRIVE}",
        "vmlo ron_lo_vg vcm_source 0",
        "xronlo ron_lo_in ron_lo_vg ron_lo_sel vdd 0 rin",
        f"vronlosel ron_lo_sel 0 {vdd}",
        "",
        "* KLU takes each operating point of the extracted core in half the time, with the same figures.",
        "* The core's direct Newton solve fails from any start, even from the last position's solution",
        "* in a DC sweep. Every point ends in gmin stepping, and noopiter skips the direct attempt.",
        ".options klu noopiter",
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, (code, start) in enumerate(positions()):
        chosen = selected_units(code, start)
        lines.append("")
        for unit in range(UNITS):
            lines.append(f"alter vsel{unit} dc = {vdd if unit in chosen else 0}")
        name = figure_name(code, start)
        lines += [
            "op",
            f"let {name} = v(vinp) - v(vinn)",
            f"let ota_{name} = v(vgp) - v(vgn)",
            f"let out_diff_{name} = v(outp) - v(outn)",
            f"let out_cm_{name} = (v(outp) + v(outn))/2",
            f"print {name} ota_{name} out_diff_{name} out_cm_{name}",
        ]
        if index == 0:
            lines += [
                "* The switch banks do not depend on the DAC position, so they are read once here.",
                "let ron_hi_ohm = (v(xronhi.bank_hi) - v(ron_hi_vg))/i(vmhi)",
                "let ron_lo_ohm = (v(xronlo.bank_lo) - v(ron_lo_vg))/i(vmlo)",
                "let idd_ua = -1e6*i(vvdd)",
                "print ron_hi_ohm ron_lo_ohm idd_ua",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def failed_line(log):
    """The first line of an ngspice log that shows a failed or abandoned analysis, or None.

    A failed dynamic gmin step that true gmin stepping then completes is a converged point, so
    only a point that ngspice gave up on counts. The servo check catches a wrong one.
    """
    found = re.search(r"(?mi)^.*(error|no convergence|iteration limit|singular matrix|simulation interrupted"
                      r"|aborted|transient op).*$", log)
    return found.group(0).strip() if found else None


def simulate(text):
    status, log, seconds = ngspice.run(os.environ["SIGNOFF_DIR"], "offset", text)
    failure = failed_line(log)
    if status != 0 or failure:
        seen = failure or f"exit status {status}"
        raise BenchError(f"ngspice failed on offset.sp ({seen}), see offset.log")
    return log, seconds


def check_servo(log):
    """Refuse a run whose servo did not settle, because its inputs would not balance the DAC."""
    names = [f"out_{kind}_{figure_name(code, start)}" for kind in ("diff", "cm") for code, start in positions()]
    values = read_figures(log, names)
    worst_diff = max(abs(values[name]) for name in names if name.startswith("out_diff"))
    cms = [values[name] for name in names if name.startswith("out_cm")]
    if worst_diff > MAX_OUT_DIFF:
        raise BenchError(f"servo left {1e3 * worst_diff:.2f} mV across the op-amp outputs")
    if min(cms) < OUT_CM_WINDOW[0] or max(cms) > OUT_CM_WINDOW[1]:
        raise BenchError(f"output common mode {min(cms):.3f} to {max(cms):.3f} V lies outside the window")
    return worst_diff, float(np.mean(cms))


def main():
    env = environment()
    log, seconds = simulate(deck(env["header"], env["netlist"], env["vdd"], env["vrefp"], env["vrefn"], env["vcm"]))
    inputs = read_inputs(log)
    ota = read_figures(log, [f"ota_{figure_name(code, start)}" for code, start in positions()])
    ron = read_figures(log, ["ron_hi_ohm", "ron_lo_ohm", "idd_ua"])
    worst_diff, out_cm = check_servo(log)
    print(f"offset_mv = {offset_mv(inputs, env['vrefp'] - env['vrefn']):.4f}")
    print(f"ota_offset_mv = {1e3 * float(np.mean(list(ota.values()))):.4f}")
    print(f"ron_hi_ohm = {ron['ron_hi_ohm']:.2f}")
    print(f"ron_lo_ohm = {ron['ron_lo_ohm']:.2f}")
    print(f"out_cm_mv = {1e3 * out_cm:.1f}")
    print(f"servo_residue_uv = {1e6 * worst_diff:.2f}")
    print(f"offset_cpu_s = {seconds:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, FileNotFoundError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
