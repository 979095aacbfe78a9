import os
import pathlib
import random
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import icarus  # noqa: E402
from model.dwa import Dwa, UNITS  # noqa: E402

SEED = 15
CYCLES = 8192
RESETS = ((1501, 1), (4100, 3), (6900, 2))     # first cycle and length of each reset in the run
SOURCES = ("rtl/tb/dwa_tb.sv", "rtl/dwa.sv")
STIMULUS_FILE = "dwa_stimulus.txt"
EXPECTED_FILE = "dwa_expected.txt"
FIGURES = ("failures", "checked_cycles")

# least coverage of the run
MIN_WRAPS = 1000
MIN_BUBBLES = 500
MIN_TOGGLES = 100


class BenchError(RuntimeError):
    pass


# STIMULUS
def thermometer(count):
    return [int(i < count) for i in range(UNITS)]


def bubbled(rng):
    """A count with one of its 1s moved above a 0, and now and then one more bit flipped."""
    count = rng.randrange(1, UNITS)
    therm = thermometer(count)
    therm[rng.randrange(count)] = 0
    therm[count] = 1
    if rng.random() < 0.3:
        therm[rng.randrange(UNITS)] ^= 1
    return therm


def stimulus(seed=SEED, cycles=CYCLES, resets=RESETS):
    """Steps of (rst_n, dwa_en, therm) for the whole run."""
    rng = random.Random(seed)
    steps = []

    # every code with and without rotation
    for enable in (1, 0):
        steps += [(1, enable, thermometer(count)) for count in range(UNITS + 1)]

    # wraps onto and past unit 0
    for start in range(UNITS):
        steps.append((1, 1, thermometer(start)))
        steps.append((1, 1, thermometer(UNITS - start)))
        steps.append((1, 1, thermometer(rng.randrange(UNITS - start, UNITS + 1))))

    # random decisions, bubbles and enable runs
    enable = 1
    while len(steps) < cycles:
        if rng.random() < (0.03 if enable else 0.25):
            enable ^= 1
        draw = rng.random()
        if draw < 0.75:
            therm = thermometer(rng.randrange(UNITS + 1))
        elif draw < 0.95:
            therm = bubbled(rng)
        else:
            therm = [rng.randrange(2) for _ in range(UNITS)]
        steps.append((1, enable, therm))

    # asynchronous resets in mid-run
    for first, length in resets:
        for n in range(first, first + length):
            steps[n] = (0,) + steps[n][1:]
    return steps


# REFERENCE
def run_reference(steps):
    """The reference's outputs for every step, and what the steps covered."""
    dwa = Dwa()
    outputs = []
    cover = {"codes_enabled": set(), "codes_disabled": set(), "pointers": set(), "wraps": 0,
             "wraps_to_zero": 0, "bubbles": 0, "toggles": 0, "resets": 0, "resets_from_nonzero": 0}
    enable_before = None
    rst_before = 1
    for rst_n, enable, therm in steps:
        if not rst_n:
            if rst_before:
                cover["resets"] += 1
                cover["resets_from_nonzero"] += dwa.pointer != 0
            rst_before = rst_n
            dwa.reset()
            outputs.append((list(dwa.sel), dwa.code))
            continue
        count = sum(therm)
        if enable:
            cover["codes_enabled"].add(count)
            cover["pointers"].add(dwa.pointer)
            cover["wraps"] += dwa.pointer + count >= UNITS
            cover["wraps_to_zero"] += dwa.pointer + count == UNITS
        else:
            cover["codes_disabled"].add(count)
        cover["bubbles"] += therm != thermometer(count)
        cover["toggles"] += enable_before is not None and enable != enable_before
        enable_before = enable
        rst_before = rst_n
        outputs.append(dwa.clock(therm, enable))
    return outputs, cover


def check_coverage(cover):
    every_code = set(range(UNITS + 1))
    gaps = []
    if cover["codes_enabled"] != every_code:
        gaps.append(f"codes {sorted(every_code - cover['codes_enabled'])} with dwa_en high")
    if cover["codes_disabled"] != every_code:
        gaps.append(f"codes {sorted(every_code - cover['codes_disabled'])} with dwa_en low")
    if cover["pointers"] != set(range(UNITS)):
        gaps.append(f"pointer positions {sorted(set(range(UNITS)) - cover['pointers'])}")
    if cover["wraps"] < MIN_WRAPS or cover["wraps_to_zero"] == 0:
        gaps.append(f"{cover['wraps']} wraps, {cover['wraps_to_zero']} onto unit 0")
    if cover["bubbles"] < MIN_BUBBLES:
        gaps.append(f"{cover['bubbles']} bubbled decisions")
    if cover["toggles"] < MIN_TOGGLES:
        gaps.append(f"{cover['toggles']} dwa_en toggles")
    if cover["resets_from_nonzero"] < len(RESETS):
        gaps.append(f"{cover['resets_from_nonzero']} resets from a non-zero pointer")
    if gaps:
        raise BenchError("the stimulus lacks " + ", ".join(gaps))


# FILES
def word(bits):
    return sum(bit << i for i, bit in enumerate(bits))


def write_vectors(folder, steps, outputs):
    folder = pathlib.Path(folder)
    (folder / STIMULUS_FILE).write_text(
        "".join(f"{rst_n:x} {enable:x} {word(therm):04x}\n" for rst_n, enable, therm in steps))
    (folder / EXPECTED_FILE).write_text(
        "".join(f"{word(sel):04x} {code:x}\n" for sel, code in outputs))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")

    steps = stimulus()
    outputs, cover = run_reference(steps)
    check_coverage(cover)
    write_vectors(folder, steps, outputs)

    text = icarus.run(folder, "dwa_tb", [ROOT / source for source in SOURCES],
                      [f"+stimulus={STIMULUS_FILE}", f"+expected={EXPECTED_FILE}", f"+cycles={len(steps)}"])
    figures = icarus.read_figures(text, FIGURES)
    if figures["checked_cycles"] != len(steps):
        raise BenchError(f"the testbench checked {figures['checked_cycles']} of {len(steps)} cycles")
    for line in text.splitlines():
        if line.startswith("mismatch"):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, icarus.IcarusError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
