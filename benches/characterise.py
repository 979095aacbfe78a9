import json
import pathlib
import re

import numpy as np

from benches import ngspice, sources
from model import loop, modulator

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNITS = loop.UNITS
TRIM_CODES = loop.TRIM_CODES
TEST_HZ = 20e3              # integrator coefficients, well inside the op-amps' gain
SWEEP = (10.0, 1e9)         # op-amp gain sweep, Hz
NOISE_BAND = (1e3, 24e3)
INPUT_STEP = 0.1            # differential volts
RF = 40e3                   # DC closure of ota1, ohms
X1_CURRENT = 12e-6          # amperes either side through RF, past saturation at every corner
X2_CURRENT = 20e-6          # amperes either side through Rz
SWING_POINTS = {1: 24, 2: 20}   # fine enough for the compression; each point steps gmin at ff_cold
SATURATED_GAIN = 1.0        # incremental gain at which an output is taken as saturated
BASE_UNITS = 7              # units selected in the operating point
LADDER_TAPS = range(8, 23)
COMPARATOR_LOAD = 75e-15    # 15 comparator inputs on each side of x2, farads
R_SUPPLY, R_REFERENCE, R_VCM = 1.0, 10.0, 100.0
EDGE_UNIT = 7               # DAC1 unit toggled in the edge run, at the middle of the array
SEL_EDGE = 150e-12          # select edges, as the DWA's bridges give them
SEL_START = 50e-9           # select rises here and falls SEL_WIDTH later
SEL_WIDTH = 500e-9
EDGE_STOP = 1100e-9
EDGE_WINDOW = 300e-9        # each transition has settled this long after its edge, at ss_cold too
STATES = ["base"] + [f"unit{unit}" for unit in range(UNITS)] + ["hi", "lo", "dac2"]
PROBES = {"vg1": "v(vgp)-v(vgn)", "x1": "v(x1p)-v(x1n)", "vg2": "v(xint2.vg2p)-v(xint2.vg2n)",
          "x2": "v(x2p)-v(x2n)"}


class CharacteriseError(RuntimeError):
    pass


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def sel_list(prefix):
    return " ".join(f"{prefix}{i}" for i in range(UNITS - 1, -1, -1))


def write_ac(path):
    lines = []
    for name, probe in PROBES.items():
        lines += [f"let {name}_re = real({probe})", f"let {name}_im = imag({probe})"]
    return lines + [f"wrdata {path} " + " ".join(f"{name}_re {name}_im" for name in PROBES)]


def guessed_nodes(netlist):
    """Nodes that the starting guess sets: the integrators' and ota1's inner ones."""
    # The extraction names ota1's inner nets xota_NET inside integ1.
    ota = "xint.xota_" if "xota_xp" in pathlib.Path(netlist).read_text() else "xint.xota."
    inner = ["xp", "xn", "cp", "cn", "fp", "fn", "vc1", "vc2", "dc1", "dc2", "vbn"]
    return ["x1p", "x1n", "vgp", "vgn", "x2p", "x2n", "xint2.vg2p", "xint2.vg2n"] + [ota + node for node in inner]


def starting_guess(solved):
    return [".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in solved.items())]


def loop_deck(header, netlist, vdd, vrefp, vrefn, vcm, code, files, full=True, solved=None):
    """Both integrators in their modulator connection, with the quantizer as ota2's load.

    For the operating points, RF in series with a 1 MH inductor across each C1 and the
    inductor alone across each C2 close the op-amps, so every DC current into a virtual ground
    shows at the outputs, x1 = RF I1 - vg1 and x2 = Rz I2 - vg2. From 1 kHz up the inductors
    are open and the integrators are as built.
    """
    selected = [vdd if unit < BASE_UNITS else 0 for unit in range(UNITS)]
    lines = [
        "murdel integrators for the model",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'integ2.spice'}",
        "",
        *sources.rail_lines(vdd, vrefp, vrefn, vcm, R_SUPPLY, R_REFERENCE, R_VCM),
        "xbias ibias ib2 vdd 0 bias",
        "",
        "* INPUT",
        "vdrive drive 0 dc 0 ac 1",
        f"bstep step 0 v = {INPUT_STEP}*(max(0, 1 - abs(v(index) - {STATES.index('hi')})) + max(0, 1 - abs(v(index) - {STATES.index('lo')})))",
        "einp vinp_src vcm_source poly(2) drive 0 step 0 0 0.5 0.5",
        "rinp vinp_src vinp 50",
        "einn vinn_src vcm_source poly(2) drive 0 step 0 0 -0.5 -0.5",
        "rinn vinn_src vinn 50",
        f"brange range_lo 0 v = {vdd}*max(0, 1 - abs(v(index) - {STATES.index('lo')}))",
        "",
        "* SELECTS AND TRIM",
        "* One DC sweep of the index steps through the states at whole values, so that each",
        "* operating point starts from the last. Ramps of four points between states stepped gmin",
        "* at every point and took twice as long.",
        "vindex index 0 0",
        *(f"bs{unit} sel{unit} 0 v = {level} + {vdd - 2 * level}*max(0, 1 - abs(v(index) - {STATES.index(f'unit{unit}')}))"
          for unit, level in enumerate(selected)),
        *(f"bt{unit} tsel{unit} 0 v = {level} + {vdd - level}*max(0, 1 - abs(v(index) - {STATES.index('dac2')}))"
          for unit, level in enumerate(selected)),
        *(f"vtrim{bit} trim{bit} 0 {vdd * value}" for bit, value in enumerate(trim_bits(code))),
        "",
        "* INTEGRATORS",
        f"xint vinp vinn vgp vgn x1p x1n {sel_list('sel')} range_lo vrefp vrefn vcm ibias vdd 0 integ1",
        *(f"xc1p{i} vgp x1n trim0 trim1 trim2 trim3 0 ctrim" for i in range(7)),
        *(f"xc1n{i} vgn x1p trim0 trim1 trim2 trim3 0 ctrim" for i in range(7)),
        "cwx1p x1p 0 30f",
        "cwx1n x1n 0 30f",
        f"xint2 x1p x1n x2p x2n {sel_list('tsel')} trim3 trim2 trim1 trim0 vrefp vrefn vcm ib2 vdd 0 integ2",
        "* The comparators' latches made every operating point step gmin, so their inputs are",
        "* stood in for by a capacitor beside the wire load.",
        f"cwx2p x2p 0 {40e-15 + COMPARATOR_LOAD:.4g}",
        f"cwx2n x2n 0 {40e-15 + COMPARATOR_LOAD:.4g}",
        f"xladder vrefp vrefn {' '.join(f't{tap}' for tap in LADDER_TAPS)} ladder",
        "",
        "* DC CLOSURE",
        "ldc1p vgp dc1p 1e6",
        f"rdc1p dc1p x1n {RF}",
        "ldc1n vgn dc1n 1e6",
        f"rdc1n dc1n x1p {RF}",
        "ldc2p xint2.vg2p xint2.zp 1e6",
        "ldc2n xint2.vg2n xint2.zn 1e6",
        "iswing1 vgn vgp dc 0",
        "iswing2 xint2.vg2n xint2.vg2p dc 0",
        "",
        "* STARTING GUESS",
        "* The solved operating point of a first run of this deck. Without it every operating point",
        "* of the extracted core stepped gmin, about 1,200 iterations each.",
        *(starting_guess(solved) if solved else []),
        "",
        ".control",
    ]
    if solved is None:
        nodes = guessed_nodes(netlist)
        lines += ["op", *(f"let guess{i} = v({node})" for i, node in enumerate(nodes)),
                  "print " + " ".join(f"guess{i}" for i in range(len(nodes))), ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += [
        f"dc vindex 0 {len(STATES) - 1} 1",
        f"wrdata {files['states']} " + " ".join(PROBES.values()) + " v(vrefp)-v(vrefn) "
        + " ".join(f"v(t{tap})" for tap in LADDER_TAPS),
        "",
        "* COEFFICIENTS",
        f"ac lin 1 {TEST_HZ} {TEST_HZ}", *write_ac(files["test"]),
        "",
        "* OP-AMP GAINS",
        f"ac dec 10 {SWEEP[0]} {SWEEP[1]}", *write_ac(files["sweep"]),
    ]
    if full:
        lines += [
        "",
        "* NOISE",
        "* KLU breaks .noise, so this deck keeps the default solver. The noise analysis's own",
        "* operating point failed gmin and source stepping, where the sweeps above converged, so",
        "* it goes straight to a transient operating point (8 s instead of 40 s at tt).",
        "optran 0 0 0 100n 10u 0",
        f"noise v(x1p,x1n) vdrive lin 12 {NOISE_BAND[0]} {NOISE_BAND[1]}",
        "optran 1 1 1 100n 10u 0",
        f"let input_density = inoise_total/sqrt({NOISE_BAND[1] - NOISE_BAND[0]})",
        "print input_density",
        "",
        "* OUTPUT RANGES",
        f"dc iswing1 0 {X1_CURRENT} {X1_CURRENT / SWING_POINTS[1]}",
        f"wrdata {files['swing1']} v(vgp)-v(vgn) v(x1p)-v(x1n)",
        f"dc iswing2 0 {X2_CURRENT} {X2_CURRENT / SWING_POINTS[2]}",
        f"wrdata {files['swing2']} v(xint2.vg2p)-v(xint2.vg2n) v(x2p)-v(x2n)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_deck(header, netlist, vdd, vcm):
    """One ctrim cell at each code, for the ratio of C1 and C2 across codes."""
    lines = ["murdel trim cells for the model", f".include {header}", f".include {netlist}",
             f"vhigh high 0 {vdd}", f"vbottom bottom 0 dc {vcm} ac 1"]
    for trim in range(TRIM_CODES):
        bits = " ".join("high" if value else "0" for value in trim_bits(trim))
        lines += [f"vtop{trim} top{trim} 0 {vcm}", f"xc{trim} top{trim} bottom {bits} 0 ctrim"]
    lines += [".control", f"ac lin 1 {TEST_HZ} {TEST_HZ}",
              *(f"let c{trim} = imag(i(vtop{trim}))/{2 * np.pi * TEST_HZ}" for trim in range(TRIM_CODES)),
              "print " + " ".join(f"c{trim}" for trim in range(TRIM_CODES)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges_deck(header, netlist, vdd, vrefp, vrefn, vcm, files):
    """One DAC1 unit of integ1 and one dac2_unit switched on and off into held virtual grounds.

    Both virtual grounds sit on 0 V sources to vcm, so their currents are the DACs' own. The
    other 14 DAC1 units stay at code 7, and ota1, whose inputs are held, runs open.
    """
    pulse = f"pulse(0 {vdd} {SEL_START} {SEL_EDGE} {SEL_EDGE} {SEL_WIDTH} 1)"
    selected = [pulse if unit == EDGE_UNIT else (vdd if unit < BASE_UNITS else 0) for unit in range(UNITS)]
    lines = [
        "murdel DAC edges for the model",
        f".include {header}",
        f".include {netlist}",
        "",
        *sources.rail_lines(vdd, vrefp, vrefn, vcm, R_SUPPLY, R_REFERENCE, R_VCM),
        "xbias ibias ib2 vdd 0 bias",
        "vinp vinp vcm_source 0",
        "vinn vinn vcm_source 0",
        "vrange range_lo 0 0",
        *(f"vsel{unit} sel{unit} 0 {level}" for unit, level in enumerate(selected)),
        "",
        "* DAC1 UNIT INSIDE THE CORE",
        "vhold1p vgp vcm_source 0",
        "vhold1n vgn vcm_source 0",
        f"xint vinp vinn vgp vgn x1p x1n {sel_list('sel')} range_lo vrefp vrefn vcm ibias vdd 0 integ1",
        "",
        "* DAC2 UNIT",
        "vhold2p vg2p vcm_source 0",
        "vhold2n vg2n vcm_source 0",
        f"xunit2 sel{EDGE_UNIT} vg2p vg2n vrefp vrefn 0 dac2_unit",
        "",
        ".options klu",
        ".control",
        f"tran 10p {EDGE_STOP} 0 0.5n",
        "let dac1 = i(vhold1p) - i(vhold1n)",
        "let dac2 = i(vhold2p) - i(vhold2n)",
        f"wrdata {files['edges']} dac1 dac2",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transitions(time, current):
    """Delay of the select and the deselect edge from the select pin's mid-swing, in seconds.

    Each is the charge that the current lags a step at the pin's mid-swing by, over the step.
    """
    select = SEL_START + SEL_EDGE / 2
    deselect = SEL_START + SEL_EDGE + SEL_WIDTH + SEL_EDGE / 2

    def mean(start, stop):
        window = (time >= start) & (time <= stop)
        return np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])

    def charge(start, values):
        window = (time >= start) & (time <= start + EDGE_WINDOW)
        return np.trapezoid(values[window], time[window])

    before = mean(SEL_START - 30e-9, SEL_START - 1e-9)
    during = mean(deselect - 60e-9, deselect - 2e-9)
    after = mean(deselect + EDGE_WINDOW, EDGE_STOP)
    step = during - before
    if abs(step) < 1e-9 or abs(after - before) > 1e-3 * abs(step):
        raise CharacteriseError("the switched DAC unit does not step and return")
    return charge(select, during - current) / step, charge(deselect, current - before) / step


def printed(log, names, deck):
    values = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", log))
    result = {}
    for name in names:
        try:
            result[name] = float(values[name])
        except (KeyError, ValueError):
            raise CharacteriseError(f"{deck} did not print {name}") from None
        if not np.isfinite(result[name]):
            raise CharacteriseError(f"{deck} printed {name} = {values[name]}")
    return result


def run(folder, name, text):
    status, log, seconds = ngspice.run(folder, name, text)
    if status != 0 or re.search(r"(?mi)^\s*error|simulation interrupted|timestep too small|singular matrix", log):
        raise CharacteriseError(f"ngspice failed on {name}.sp, see {name}.log")
    return log, seconds


def read_columns(path, count):
    """Columns of a wrdata file, which repeats the scale before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"cannot read {pathlib.Path(path).name}: {error}") from None
    if data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{pathlib.Path(path).name} has {data.shape[1]} columns, not {2 * count}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def complex_probes(path):
    scale, columns = read_columns(path, 2 * len(PROBES))
    return scale, [columns[2 * i] + 1j * columns[2 * i + 1] for i in range(len(PROBES))]


def output_range(path, gain):
    """Linear output range and gain compression of an op-amp, on the positive side.

    The output range ends where the incremental gain falls to SATURATED_GAIN. Below it, each
    segment's incremental gain as a share of the first segment's scales the AC gain, and the
    compression is the input that this needs beyond gain's own, at each swept output. Both
    op-amps are symmetric, and the negative side is not swept, because its saturated points
    cost most of the sweep's time.
    """
    _, (vg, x) = read_columns(path, 2)
    slopes = np.diff(x) / np.diff(vg)
    saturated = np.nonzero(np.abs(slopes) < SATURATED_GAIN)[0]
    if (saturated.size == 0 or saturated[0] < 2 or not x[saturated[0]] > 0
            or not np.all(np.diff(x[:saturated[0] + 1]) > 0)):
        raise CharacteriseError(f"{pathlib.Path(path).name} shows no linear range that ends in saturation")
    end = saturated[0]
    share = np.minimum(slopes[:end] / slopes[0], 1.0)
    extra = np.concatenate([[0.0], np.cumsum(np.diff(x[:end + 1]) * (1 / share - 1) / gain)])
    # the sweep starts at the base state's output, on either side of zero
    above = x[:end + 1] > 0
    at_zero = np.interp(0.0, x[:end + 1], extra)
    outputs = np.concatenate([[0.0], x[:end + 1][above]])
    extra = np.concatenate([[0.0], np.maximum(extra[above] - at_zero, 0.0)])
    return float(x[end]), outputs.tolist(), extra.tolist()


def single_pole(frequency, gain_curve):
    """DC gain and unity-gain frequency of an op-amp from its gain sweep."""
    magnitude = np.abs(gain_curve)
    dc_gain = float(magnitude[0])
    below = np.nonzero(magnitude < 1)[0]
    if dc_gain <= 1 or below.size == 0 or below[0] == 0:
        raise CharacteriseError("the op-amp's gain does not cross unity in the sweep")
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    ugf = np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return dc_gain, float(ugf)


UNCLIPPED = modulator.Parameters.ideal()


def characterise(folder, header, netlist, vdd, vrefp, vrefn, vcm, code, tag, like=None):
    """Parameters of the loop at one corner and sample, and the CPU time their simulations took.

    With like given, the noise and the output ranges are taken from it and not simulated. The
    trim procedure and the dc inputs keep the loop linear, so their runs need neither, and
    like=UNCLIPPED gives them no noise and no clipping.
    """
    folder = pathlib.Path(folder)
    files = {name: str(folder / f"{tag}_{name}.txt")
             for name in ("states", "test", "sweep", "swing1", "swing2", "edges")}
    nodes = guessed_nodes(netlist)
    guess_log, guess_seconds = run(folder, f"{tag}_guess", loop_deck(header, netlist, vdd, vrefp, vrefn, vcm, code,
                                                                   files))
    guess = printed(guess_log, [f"guess{i}" for i in range(len(nodes))], f"{tag}_guess")
    solved = {node: guess[f"guess{i}"] for i, node in enumerate(nodes)}
    log, seconds = run(folder, f"{tag}_loop", loop_deck(header, netlist, vdd, vrefp, vrefn, vcm, code, files,
                                                           full=like is None, solved=solved))
    seconds += guess_seconds
    _, columns = read_columns(files["states"], len(PROBES) + 1 + len(LADDER_TAPS))
    if len(columns[0]) != len(STATES):
        raise CharacteriseError(f"{tag}_loop swept {len(columns[0])} points, not {len(STATES)} states")
    values = {f"{name}_{state}": float(columns[i][row]) for i, name in enumerate(PROBES)
              for row, state in enumerate(STATES)}
    values["vref"] = float(columns[len(PROBES)][0])
    values.update({f"tap{tap}": float(columns[len(PROBES) + 1 + i][0]) for i, tap in enumerate(LADDER_TAPS)})
    if like is None:
        values.update(printed(log, ["input_density"], f"{tag}_loop"))
    cells_log, cells_seconds = run(folder, f"{tag}_cells", trim_deck(header, netlist, vdd, vcm))
    cells = np.array([printed(cells_log, [f"c{trim}" for trim in range(TRIM_CODES)], f"{tag}_cells")[f"c{trim}"]
                      for trim in range(TRIM_CODES)])
    if not np.all(cells > 0):
        raise CharacteriseError("a ctrim cell reads no capacitance")

    _, edges_seconds = run(folder, f"{tag}_edges", edges_deck(header, netlist, vdd, vrefp, vrefn, vcm, files))
    time, (dac1, dac2) = read_columns(files["edges"], 2)
    select1, deselect1 = transitions(time, dac1)
    select2, deselect2 = transitions(time, dac2)
    if not all(0 <= delay < loop.PERIOD / 4 for delay in (select1, deselect1, select2, deselect2)):
        raise CharacteriseError("a DAC edge lags its select by more than a quarter period")

    def at(tag_):
        return {name: values[f"{name}_{tag_}"] for name in PROBES}

    frequency, (vg1, x1, vg2, x2) = complex_probes(files["sweep"])
    gain1, ugf1 = single_pole(frequency, x1 / vg1)
    gain2, ugf2 = single_pole(frequency, x2 / vg2)
    vref = values["vref"]

    # FIRST INTEGRATOR, CURRENTS TIMES THE HIGH RANGE'S RIN
    # Every current reaches the outputs as x1 + vg1 = RF I1. The vin step gives Rin / RF.
    base, high, low = at("base"), at("hi"), at("lo")
    scale = INPUT_STEP / ((high["x1"] + high["vg1"]) - (base["x1"] + base["vg1"]))
    lo_ratio = ((low["x1"] + low["vg1"]) - (base["x1"] + base["vg1"])) / ((high["x1"] + high["vg1"])
                                                                         - (base["x1"] + base["vg1"]))
    if not (scale > 0 and lo_ratio > 1):
        raise CharacteriseError("the input paths' currents have the wrong sign or order")
    steps = np.array([(at(f"unit{unit}")["x1"] + at(f"unit{unit}")["vg1"] - base["x1"] - base["vg1"]) * scale
                      for unit in range(UNITS)])
    # a unit selected in the operating point was toggled off
    units1 = np.where(np.arange(UNITS) < BASE_UNITS, -steps, steps)
    load1 = 1 + np.sum(np.abs(units1)) / (2 * vref)
    vos1 = base["vg1"] - base["x1"] / gain1
    # at the operating point J1 = base1 + selected units - load1 vg1, with vin = 0
    base1 = (base["x1"] + base["vg1"]) * scale + load1 * base["vg1"] - np.sum(units1[:BASE_UNITS])

    # SECOND INTEGRATOR, CURRENTS TIMES R12
    # Every current reaches the outputs as x2 + vg2 = Rz I2, and the vin step moves x1.
    rho_dc = ((high["x2"] + high["vg2"]) - (base["x2"] + base["vg2"])) / (high["x1"] - base["x1"])
    dac2 = at("dac2")
    units2 = ((dac2["x2"] + dac2["vg2"]) - (base["x2"] + base["vg2"])) / rho_dc / (UNITS - BASE_UNITS)
    load2 = 1 + UNITS * abs(units2) / (2 * vref)
    vos2 = base["vg2"] - base["x2"] / gain2
    base2 = (base["x2"] + base["vg2"]) / rho_dc - base["x1"] + load2 * base["vg2"] - BASE_UNITS * units2

    # COEFFICIENTS AT THE MEASURED CODE, SCALED BY THE TRIM CELL
    omega = 2 * np.pi * TEST_HZ
    _, (vg1, x1, vg2, x2) = complex_probes(files["test"])
    current1 = 1.0 - load1 * vg1[0]
    tau1 = float(np.real(current1 / (1j * omega * (vg1[0] + x1[0]))))
    impedance = (vg2[0] + x2[0]) / (x1[0] - load2 * vg2[0])
    rho = float(np.real(impedance))
    tau2 = float(np.real(1 / (1j * omega * (impedance - rho))))
    ratio = cells / cells[code]

    taps = np.array([values[f"tap{tap}"] for tap in LADDER_TAPS])
    # comparator k takes refp from tap 22 - k and refn from tap 8 + k
    thresholds = [float(taps[14 - k] - taps[k]) for k in range(UNITS)]
    if like is None:
        noise = values["input_density"]
        swing1, bend1_x, bend1_vg = output_range(files["swing1"], gain1)
        swing2, bend2_x, bend2_vg = output_range(files["swing2"], gain2)
    else:
        noise, swing1, swing2 = like.noise_density, like.swing1, like.swing2
        bend1_x, bend1_vg, bend2_x, bend2_vg = like.bend1_x, like.bend1_vg, like.bend2_x, like.bend2_vg
    parameters = modulator.Parameters(
        tau1=(tau1 * ratio).tolist(), lo_ratio=float(lo_ratio), units1=units1.tolist(), base1=float(base1),
        load1=float(load1), vos1=float(vos1), gain1=gain1, ugf1_hz=ugf1, swing1=swing1, bend1_x=bend1_x,
        bend1_vg=bend1_vg, bend2_x=bend2_x, bend2_vg=bend2_vg,
        tau2=(tau2 * ratio).tolist(), rho=rho, units2=float(units2), base2=float(base2), load2=float(load2),
        vos2=float(vos2), gain2=gain2, ugf2_hz=ugf2, swing2=swing2, thresholds=thresholds,
        noise_density=noise, vref=vref, select1=float(select1), deselect1=float(deselect1),
        select2=float(select2), deselect2=float(deselect2))
    try:
        parameters.check()
    except ValueError as error:
        raise CharacteriseError(f"the block simulations gave a loop that the model refuses: {error}") from None
    return parameters, seconds + cells_seconds + edges_seconds


def save(parameters, path):
    pathlib.Path(path).write_text(json.dumps(parameters.as_dict(), indent=1) + "\n")
