import fcntl
import hashlib
import json
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import characterise, cosim, measure, ngspice, sources  # noqa: E402
from model import loop, modulator, trim  # noqa: E402

PERIOD = loop.PERIOD
SETTLE_CLOCKS = 16
MEASURED_CLOCKS = 256
MAX_STEP = 50e-9
# The clock buffer switching on a 1 ns pin edge doubled the Newton iterations at ff_cold, and
# a 200 ps edge halves the dc run there. The trim procedure keeps the edge its map was made with.
EDGE = 0.2e-9               # clock and input edges at the pins
TRIM_EDGE = 1e-9
STEP_DELAY = trim.STEP_DELAY
FULL_SCALE = {0: 1.2, 1: 0.6}   # differential peak, volts, by range_lo

# bench source impedances, ohms
R_SUPPLY = 1.0
R_REFERENCE = 20.0
R_VCM = 100.0
R_INPUT = 50.0
R_CLOCK = 50.0
R_STATIC = 1e3

TRIM_TEMP = 27
BENCH_CONDITIONS = ("dc_in", "range_lo", "clocks", "amp", "reltol", "max_step")
TRIM_VDD = 1.8
TRIM_RUNS = ROOT / "build" / "trim_runs"
UNIT_SEGMENT = "w=0.69 l=83.7"    # res_high_po segment that every Rin and Ru1 is made of
UNIT_TEST_V = 1e-3
CAP_TEST_HZ = 100e3


class BenchError(RuntimeError):
    pass


def environment(extra=("DC_IN",), range_lo=True):
    names = ["DIR", "HEADER", "NETLIST", "VDD", "TEMP", "VREFP", "VREFN", "VCM", "CORNER", *extra]
    names += ["RANGE_LO"] if range_lo else []
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    env = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("vdd", "temp", "vrefp", "vrefn", "vcm", *(name.lower() for name in extra)):
        env[name] = float(env[name])
    if not range_lo:
        return env
    try:
        range_lo = float(env["range_lo"])
    except ValueError:
        range_lo = None
    if range_lo not in (0.0, 1.0):
        raise BenchError(f"range_lo must be 0 or 1, not {env['range_lo']!r}")
    env["range_lo"] = int(range_lo)
    return env


def trim_header(text):
    """The corner's header moved to the trim's conditions: same process, 27 C and 1.8 V.

    The title comment and the benches' own conditions, which the trim deck never reads, are
    left out, so that every condition of one corner gives the same deck.
    """
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {TRIM_TEMP}", text)
    text, vdds = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={TRIM_VDD}", text)
    if temps != 1 or vdds != 1:
        raise BenchError("the header's .temp or vdd line was not found exactly once")
    conditions = "|".join(BENCH_CONDITIONS)
    text = re.sub(rf"(?m)^(\*.*|\.param (?:{conditions})=.*)\n", "", text)
    return text


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def input_points(levels, vcm, full_scale, sign, edge=EDGE):
    """Piecewise-linear pin voltage of one input side, levels in share of full scale per clock."""
    points = [(0.0, vcm + sign * levels[0] * full_scale / 2)]
    for clock in range(1, len(levels)):
        if levels[clock] != levels[clock - 1]:
            t = rising_edge(clock) + STEP_DELAY
            points += [(t, points[-1][1]), (t + edge, vcm + sign * levels[clock] * full_scale / 2)]
    return points


def rising_edge(clock):
    return (clock + 0.5) * PERIOD


def deck(header, netlist, vdd, vrefp, vrefn, vcm, levels, range_lo, code, output, inputs=None, edge=EDGE,
         max_step=MAX_STEP, reltol=None):
    """Whole-modulator deck over len(levels) clocks.

    The inputs follow levels (share of full scale, one value a clock) unless inputs gives the
    two pin sources' own SPICE values. reltol replaces the simulator's default of 1e-3.
    """
    clocks = len(levels)
    stop = rising_edge(clocks) + 0.1 * PERIOD
    full_scale = FULL_SCALE[range_lo]
    sel = " ".join(f"sel{i}" for i in range(14, -1, -1))
    therm = " ".join(f"therm{i}" for i in range(14, -1, -1))
    trims = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    if inputs is None:
        inputs = tuple(pwl(input_points(levels, vcm, full_scale, sign, edge)) for sign in (+1, -1))
    lines = [
        "murdel whole-modulator bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'integ2.spice'}",
        f".include {ROOT / 'spice' / 'quantizer.spice'}",
        f".include {ROOT / 'spice' / 'murdel.spice'}",
        "",
        *sources.rail_lines(vdd, vrefp, vrefn, vcm, R_SUPPLY, R_REFERENCE, R_VCM),
        "",
        "* CLOCK, INPUT AND STATIC PINS",
        f"vclk clk_source 0 pulse(0 {vdd} {PERIOD / 2} {edge} {edge} {PERIOD / 2 - edge} {PERIOD})",
        f"rclk clk_source clk {R_CLOCK}",
        f"vinp vinp_source 0 {inputs[0]}",
        f"rinp vinp_source vinp {R_INPUT}",
        f"vinn vinn_source 0 {inputs[1]}",
        f"rinn vinn_source vinn {R_INPUT}",
        f"vrange range_source 0 {vdd * range_lo}",
        f"rrange range_source range_lo {R_STATIC}",
    ]
    for bit, value in zip((3, 2, 1, 0), trims):
        lines += [f"vtrim{bit} trim{bit}_source 0 {vdd * value}", f"rtrim{bit} trim{bit}_source rc_trim{bit} {R_STATIC}"]
    lines += [
        f"vrst rst_n 0 pwl(0 0 {PERIOD / 4} 0 {PERIOD / 4 + edge} {vdd})",
        f"ven dwa_en 0 {vdd}",
        "",
        "* MODULATOR",
        f"xdut vinp vinn clk range_lo rc_trim3 rc_trim2 rc_trim1 rc_trim0 vrefp vrefn vcm {therm} {sel} vdd 0 murdel",
        "",
        "* DWA LOGIC",
        cosim.dwa_lines(vdd),
        "",
        "* XSPICE bridges drop trtol to 1 and triple the timepoints. Every DWA event sits on a",
        "* clock edge, which is a breakpoint anyway, and a 20-clock run gave the same codes.",
        ".options xtrtol=7",
        "* KLU solves the extracted core's 6,600 wiring capacitors about 1.8 times faster than",
        "* the default sparse solver (a quarter of the trim run at tt: 90 s against 161 s).",
        ".options klu",
        *([f".options reltol={reltol:g}"] if reltol is not None else []),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(code3) v(code2) v(code1) v(code0) v(vdd_source) v(vrefp_source) v(vrefn_source) "
        "i(vvdd) i(vvrefp) i(vvrefn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)",
        f"tran 1n {stop:.6e} 0 {max_step:g}",
        "rusage all",
        f"wrdata {output} v(code3) v(code2) v(code1) v(code0) v(vdd_source) v(vrefp_source) "
        "v(vrefn_source) i(vvdd) i(vvrefp) i(vvrefn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, text, vdd, clocks):
    """Run one deck and return its waveforms and the count after each of its clocks."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    status, log, seconds = ngspice.run(folder, name, text)
    if status != 0 or re.search(r"(?mi)^\s*error|simulation interrupted|timestep too small", log):
        raise BenchError(f"ngspice failed on {name}.sp, see {name}.log")
    data = measure.read_wrdata(folder / f"{name}.txt", ["v(code0)", "i(vvdd)"])
    # the decision of rising edge k is registered at the next falling edge
    instants = [rising_edge(k) + 0.9 * PERIOD for k in range(clocks - 1)]
    bits = [data[f"v(code{bit})"] for bit in range(4)]
    counts = measure.sample_counts(data["time"], bits, instants, vdd)
    return data, counts, seconds


def trim_deck(header, netlist, vrefp, vrefn, vcm, code, output):
    """Deck of the trim procedure at rc_trim = code, and its number of clocks."""
    levels = [trim.input_level(clock) for clock in range(trim.counted() + 1)]
    text = deck(header, netlist, TRIM_VDD, vrefp, vrefn, vcm, levels, 0, code, output, edge=TRIM_EDGE)
    return start_at_common_mode(text, vcm), len(levels)


def start_at_common_mode(text, vcm):
    """Start both integrators at vcm.

    The operating point has no DC feedback around them and would put them at a rail, which
    costs about ten clocks of recovery.
    """
    start = ".ic " + " ".join(f"v(xdut.{node})={vcm}" for node in ("x1p", "x1n", "x2p", "x2n"))
    if text.count("\n.control\n") != 1:
        raise BenchError("the deck has no single .control line to start the integrators before")
    return text.replace("\n.control\n", f"\n{start}\n\n.control\n")


INCLUDED = re.compile(r'(?mi)^\s*\.(?:include|inc|lib)\s+"?([^\s"]+)|simulation="([^"]+)"')


def file_digest(path, seen=None):
    """Hash of a file and of every file that it includes, wherever they lie."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path).resolve()
    if not path.is_file():
        raise BenchError(f"{path.name}, read by a deck, is missing")
    digest = hashlib.sha256(path.read_bytes())
    if path.suffix != ".so" and path not in seen:
        seen.add(path)
        for included in (a or b for a, b in INCLUDED.findall(path.read_text(errors="replace"))):
            digest.update(file_digest(path.parent / included, seen).encode())
    return digest.hexdigest()


def deck_key(text, folder):
    """Hash of a deck with each file that it reads taken by content, not by path."""
    for included in sorted({a or b for a, b in INCLUDED.findall(text)}, key=len, reverse=True):
        text = text.replace(included, file_digest(pathlib.Path(folder) / included))
    return hashlib.sha256(text.encode()).hexdigest()


def trim_run(header, netlist, vrefp, vrefn, vcm, code, name="trim"):
    """Phases that the procedure reads at rc_trim = code, the CPU time they took, and whether
    they were read from an earlier run of the same deck.

    The procedure runs at 27 C and 1.8 V, so the dc conditions of one process and passives
    corner simulate exactly the same deck. The first run of a deck keeps its phases under
    build/trim_runs, and a run of the same deck (the same text and included files) waits for
    them and reads them in place of simulating it again.
    """
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    text, clocks = trim_deck(header, netlist, vrefp, vrefn, vcm, code, f"{name}.txt")
    key = deck_key(text, folder)
    TRIM_RUNS.mkdir(parents=True, exist_ok=True)
    with open(TRIM_RUNS / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = TRIM_RUNS / f"{key}.json"
        if kept.is_file():
            record = json.loads(kept.read_text())
            (folder / f"{name}_reused.txt").write_text(f"phases read from the run in {record['folder']}\n")
            return tuple(record["phases"]), record["cpu_s"], True
        _, counts, seconds = simulate(name, text, TRIM_VDD, clocks)
        phases = trim.response_phases(counts)
        partial = kept.with_suffix(".partial")
        partial.write_text(json.dumps({"phases": phases, "cpu_s": seconds, "folder": str(folder)}) + "\n")
        partial.replace(kept)
    return phases, seconds, False


def passives(header, netlist, vdd, vcm, name):
    """Resistance of one unit segment and capacitance of one ctrim cell at each code."""
    lines = [
        "murdel trim passives",
        f".include {header}",
        f".include {netlist}",
        f"vhigh high 0 {vdd}",
        f"vbottom bottom 0 dc {vcm} ac 1",
        f"vr r_plus 0 {vcm + UNIT_TEST_V / 2}",
        f"vr_minus r_minus 0 {vcm - UNIT_TEST_V / 2}",
        f"xr r_plus r_minus 0 sky130_fd_pr__res_high_po {UNIT_SEGMENT}",
    ]
    for code in range(loop.TRIM_CODES):
        bits = " ".join("high" if (code >> bit) & 1 else "0" for bit in range(4))
        lines += [f"vtop{code} top{code} 0 {vcm}", f"xc{code} top{code} bottom {bits} 0 ctrim"]
    lines += [
        ".control",
        "op",
        f"let r_ohm = {UNIT_TEST_V}/(-i(vr))",
        "print r_ohm",
        f"ac lin 1 {CAP_TEST_HZ} {CAP_TEST_HZ}",
        *(f"let c{code} = imag(i(vtop{code}))/{2 * np.pi * CAP_TEST_HZ}" for code in range(loop.TRIM_CODES)),
        "print " + " ".join(f"c{code}" for code in range(loop.TRIM_CODES)),
        ".endc",
        ".end",
    ]
    status, log, _ = ngspice.run(os.environ["SIGNOFF_DIR"], name, "\n".join(lines) + "\n")
    values = dict(re.findall(r"(?m)^(r_ohm|c\d+)\s+=\s+(\S+)$", log))
    names = ["r_ohm"] + [f"c{code}" for code in range(loop.TRIM_CODES)]
    try:
        numbers = [float(values[name]) for name in names]
    except (KeyError, ValueError):
        numbers = []
    if status != 0 or not numbers or not all(number > 0 for number in numbers):
        raise BenchError(f"ngspice failed on {name}.sp, see {name}.log")
    return numbers[0], np.array(numbers[1:])


def trim_search(env):
    header = pathlib.Path(env["dir"]) / "trim_header.spice"
    header.write_text(trim_header(pathlib.Path(env["header"]).read_text()))
    phases, seconds, reused = trim_run(header, env["netlist"], env["vrefp"], env["vrefn"], env["vcm"],
                                       trim.MEASURE_CODE)
    factor = trim.measured_factor(phases, trim.read_map())
    return trim.choose_code(factor), phases, factor, seconds, reused


def main():
    env = environment()
    code, phases, factor, trim_seconds, reused = trim_search(env)
    resistor, cells = passives(env["header"], env["netlist"], env["vdd"], env["vcm"], "passives")
    resistor_27, cells_27 = passives(pathlib.Path(env["dir"]) / "trim_header.spice", env["netlist"], TRIM_VDD,
                                     env["vcm"], "passives_27")
    for name, phase in zip(trim.PHASES, phases):
        print(f"trim_{name} = {phase:.2f}")
    print(f"trim_measured_factor = {factor:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_due_code = {trim.nearest_code([trim.loop_factor(resistor_27, c) for c in cells_27])}")
    print(f"loop_factor = {trim.loop_factor(resistor, cells[code]):.4f}")
    print(f"trim_cpu_s = {trim_seconds:.1f}")
    print(f"trim_reused = {int(reused)}")

    clocks = SETTLE_CLOCKS + MEASURED_CLOCKS + 1
    levels = [env["dc_in"]] * clocks
    text = deck(env["header"], env["netlist"], env["vdd"], env["vrefp"], env["vrefn"], env["vcm"], levels,
                env["range_lo"], code, "dc.txt")
    data, counts, seconds = simulate("dc", start_at_common_mode(text, env["vcm"]), env["vdd"], clocks)
    measured = counts[SETTLE_CLOCKS:SETTLE_CLOCKS + MEASURED_CLOCKS]
    if len(measured) != MEASURED_CLOCKS:
        raise BenchError(f"only {len(measured)} measured clocks")
    start, stop = rising_edge(SETTLE_CLOCKS), rising_edge(SETTLE_CLOCKS + MEASURED_CLOCKS)
    rails = {rail: (data[f"v({rail}_source)"], data[f"i(v{rail})"]) for rail in ("vdd", "vrefp", "vrefn")}
    power = measure.average_power(data["time"], rails, start, stop)
    mean_code = measure.mean_count(measured)
    print(f"mean_code = {mean_code:.4f}")
    print(f"ideal_code = {measure.ideal_count(env['dc_in']):.4f}")
    print(f"code_error_pct = {measure.code_error_pct(measured, env['dc_in']):.4f}")
    print(f"power_uw = {power * 1e6:.2f}")
    window = (data["time"] >= start) & (data["time"] <= stop)
    time = data["time"][window]
    for stage in ("x1", "x2"):
        plus, minus = data[f"v(xdut.{stage}p)"][window], data[f"v(xdut.{stage}n)"][window]
        # time-weighted, because the simulator's points crowd around the clock edges
        common = np.trapezoid(plus + minus, time) / (2 * (time[-1] - time[0]))
        print(f"{stage}_cm_mv = {1e3 * float(common):.1f}")
        print(f"{stage}_peak_mv = {1e3 * float(np.max(np.abs(plus - minus))):.1f}")
    print(f"dc_cpu_s = {seconds:.1f}")

    # MODEL ON THE SAME INPUT
    # Devices are silent in a transient run, so the model runs without its noise here, and
    # at these inputs x1 and x2 stay inside the op-amps' output range.
    parameters, model_seconds = characterise.characterise(env["dir"], env["header"], env["netlist"], env["vdd"],
                                                          env["vrefp"], env["vrefn"], env["vcm"], code, "model",
                                                          like=characterise.UNCLIPPED)
    range_name = "lo" if env["range_lo"] else "hi"
    model_codes = modulator.dc_codes(parameters, code, range_name, env["dc_in"], SETTLE_CLOCKS, MEASURED_CLOCKS)
    model_mean = measure.mean_count(model_codes)
    print(f"model_mean_code = {model_mean:.4f}")
    print(f"model_error_pct = {(model_mean - mean_code) / (loop.UNITS / 2) * 100:.4f}")
    print(f"model_cpu_s = {model_seconds:.1f}")
    print(f"bench_cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, characterise.CharacteriseError, ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"dc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
