import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, ngspice, sources  # noqa: E402

UNITS = 15
CODES = (7, 8)
RU_OVER_RIN = 15            # hi range, Ru1 = 15 Rin
SERVO_GAIN = 1e3            # differential input per volt of differential output
RON_DRIVE = 0.3             # volts across the range switch test banks
MAX_OUT_DIFF = 1e-3         # servo residue allowed at the op-amp outputs, volts
OUT_CM_WINDOW = (0.55, 0.85)
HOLD = 30e-6                # time at each DAC position, seconds
EDGE = 1e-9                 # select edge between positions, seconds
MAX_SETTLE = 0.1e-6         # input change allowed over the last quarter of a hold, volts
POINTS = "offset_points.txt"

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


# HOLDS
def hold_ends(count=None):
    """The time at which each DAC position is read, just before the edge to the next."""
    count = len(positions()) if count is None else count
    return [(index + 1) * HOLD - EDGE for index in range(count)]


def select_levels(vdd):
    """Each select's level at every position, {unit: [volts by position index]}."""
    return {unit: [vdd if unit in selected_units(code, start) else 0.0 for code, start in positions()]
            for unit in range(UNITS)}


def select_steps(levels):
    """PWL points of one select, holding each level for HOLD less EDGE and then stepping in EDGE.

    Every select takes a corner at every edge, whether its level changes or not, so the hold ends
    are breakpoints of each source and ngspice places a time point exactly on them.
    """
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(index * HOLD - EDGE, levels[index - 1]), (index * HOLD, levels[index])]
    return " ".join(f"{time:.12g} {level:g}" for time, level in points)


def settled_values(table, names, ends=None):
    """Each named column at every hold end, and its largest change over the last quarter of a hold."""
    ends = hold_ends() if ends is None else ends
    if "time" not in table:
        raise ValueError("the table of points has no time column")
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"the table of points has no column {', '.join(missing)}")
    times = np.asarray(table["time"])
    if np.any(np.diff(times) <= 0):
        raise ValueError("the times in the table of points do not rise")
    columns = {name: np.asarray(table[name]) for name in names}
    values = {name: [] for name in names}
    moves = {name: 0.0 for name in names}
    for end in ends:
        row = int(np.argmin(np.abs(times - end)))
        if abs(times[row] - end) > 0.01 * EDGE:
            raise ValueError(f"no time point at {1e6 * end:.3f} us, the end of a hold")
        for name, column in columns.items():
            earlier = float(np.interp(end - HOLD / 4, times, column))
            values[name].append(float(column[row]))
            moves[name] = max(moves[name], abs(float(column[row]) - earlier))
    return values, moves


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
        "",
        "* DAC POSITIONS",
        "* Every select steps through the rotation together, one position per hold. The edges are kept",
        "* at 1 ns because at ff_cold edges of 10 ns and more made the transient reject time steps and",
        "* take 1.8 times the iterations or more.",
    ]
    for unit, levels in select_levels(vdd).items():
        lines += [f"vsel{unit} sel{unit}_source 0 pwl({select_steps(levels)})",
                  f"rsel{unit} sel{unit}_source sel{unit} {R_STATIC}"]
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
        "* KLU takes the run in half the time, with the same figures. The core's direct Newton solve",
        "* fails from any start, so noopiter sends the initial operating point straight to gmin stepping.",
        ".options klu noopiter",
        "* One transient carries the solution from each position to the next, because an operating",
        "* point at every position stepped gmin again (about 900 Newton iterations each). Only the",
        "* settled end of each hold is read. The trapezoidal rule took 18 times the iterations, so Gear",
        "* is used, and trtol=1e9 lets the step double after each edge, which halves the iterations.",
        ".options method=gear trtol=1e9",
        "",
        ".control",
        "set num_threads=1",
        f"tran {HOLD / 4:g} {hold_ends()[-1]:.12g} 0 {HOLD / 4:g}",
        "let vd = v(vinp) - v(vinn)",
        "let ota_vd = v(vgp) - v(vgn)",
        "let out_diff = v(outp) - v(outn)",
        "let out_cm = (v(outp) + v(outn))/2",
        "let ron_hi = (v(xronhi.bank_hi) - v(ron_hi_vg))/i(vmhi)",
        "let ron_lo = (v(xronlo.bank_lo) - v(ron_lo_vg))/i(vmlo)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {POINTS} vd ota_vd out_diff out_cm ron_hi ron_lo",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def failed_line(log):
    """The first line of an ngspice log that shows a failed or abandoned analysis, or None.

    A failed dynamic gmin step that true gmin stepping then completes is a converged point, so
    only a point that ngspice gave up on counts. The servo check catches a wrong one.
    """
    found = re.search(r"(?mi)^.*(error|no convergence|iteration limit|singular matrix|simulation interrupted"
                      r"|aborted|transient op|timestep too small).*$", log)
    return found.group(0).strip() if found else None


def simulate(text):
    status, log, seconds = ngspice.run(os.environ["SIGNOFF_DIR"], "offset", text)
    failure = failed_line(log)
    if status != 0 or failure:
        seen = failure or f"exit status {status}"
        raise BenchError(f"ngspice failed on offset.sp ({seen}), see offset.log")
    return log, seconds


# CHECKS
def check_servo(diffs, cms):
    """Refuse a run whose servo did not settle, because its inputs would not balance the DAC."""
    worst_diff = max(abs(value) for value in diffs)
    if worst_diff > MAX_OUT_DIFF:
        raise BenchError(f"servo left {1e3 * worst_diff:.2f} mV across the op-amp outputs")
    if min(cms) < OUT_CM_WINDOW[0] or max(cms) > OUT_CM_WINDOW[1]:
        raise BenchError(f"output common mode {min(cms):.3f} to {max(cms):.3f} V lies outside the window")
    return worst_diff, float(np.mean(cms))


def check_settled(moves):
    """Refuse a run in which a position was read before the loop had settled."""
    if moves["vd"] > MAX_SETTLE:
        raise BenchError(f"the input still moved {1e6 * moves['vd']:.3f} uV over the last quarter of a hold")


def main():
    env = environment()
    points = pathlib.Path(env["dir"]) / POINTS
    points.unlink(missing_ok=True)
    _, seconds = simulate(deck(env["header"], env["netlist"], env["vdd"], env["vrefp"], env["vrefn"], env["vcm"]))

    names = ["vd", "ota_vd", "out_diff", "out_cm", "ron_hi", "ron_lo"]
    values, moves = settled_values(measure.read_wrdata(points, names), names)
    check_settled(moves)
    worst_diff, out_cm = check_servo(values["out_diff"], values["out_cm"])
    inputs = dict(zip(positions(), values["vd"]))
    print(f"offset_mv = {offset_mv(inputs, env['vrefp'] - env['vrefn']):.4f}")
    print(f"ota_offset_mv = {1e3 * float(np.mean(values['ota_vd'])):.4f}")
    print(f"ron_hi_ohm = {values['ron_hi'][0]:.2f}")
    print(f"ron_lo_ohm = {values['ron_lo'][0]:.2f}")
    print(f"out_cm_mv = {1e3 * out_cm:.1f}")
    print(f"servo_residue_uv = {1e6 * worst_diff:.2f}")
    print(f"offset_cpu_s = {seconds:.2f}")
    print(f"bench_cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, FileNotFoundError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
