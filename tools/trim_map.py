import argparse
import concurrent.futures
import os
import pathlib
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dc  # noqa: E402
from model import trim  # noqa: E402

CONFIG = ROOT / "signoff" / "murdel.toml"
WORK = ROOT / "build" / "trim_map"
VREFP, VREFN, VCM = 1.3, 0.1, 0.7

# Known loop factors from each process with low and high passives at two codes, which span
# the loop factors that the kit's parts show at the measurement code. The checks are the
# corners' own processes and passives at the measurement code, as the dc bench runs them.
FIT = [(process, passives, code) for process in ("tt", "ss", "ff")
       for passives, codes in (("low", (10, 14)), ("high", (9, 13))) for code in codes]
FIT += [("tt", "typical", code) for code in (9, 14)]
CHECK = [(process, passives, trim.MEASURE_CODE) for process, passives in
         (("tt", "typical"), ("ss", "high"), ("ff", "low"), ("ss", "low"), ("ff", "high"))]
CHECK_LIMIT = 0.04       # the procedure's share of the loop factor's window


def header(process, passives):
    """Model header at 27 C and 1.8 V, with the lines that signoff writes for a corner."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    level = {"typical": "nom", "high": "high", "low": "low"}[passives]
    rescap = "typical" if passives == "typical" else passives
    lines = [f"* trim map at {process}, 1.8 V, 27 C, passives {passives}"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
               ("mismatch_factor", 1))]
    continuous = [f"parameters_fet_{process}", f"parameters_res_{level}", f"parameters_cap_{level}",
                  "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                  "models_capacitors"]
    lines += [f".include {kit / 'continuous' / name}.spice" for name in continuous]
    lines += [f".include {kit / 'corners' / process}.spice",
              f".include {kit / 'corners' / process / 'specialized_cells.spice'}",
              f".include {kit / 'rescap' / f'res_{rescap}__cap_{rescap}.spice'}",
              f".include {kit / 'rescap' / f'res_{rescap}__cap_{rescap}__lin.spice'}"]
    lines += [".option seed=1", f".temp {dc.TRIM_TEMP}", f".param vdd={dc.TRIM_VDD}",
              f".param vrefp={VREFP}", f".param vrefn={VREFN}", f".param vcm={VCM}"]
    return "\n".join(lines) + "\n"


def netlist(folder):
    """The dc bench's cells, from the schematic netlists that signoff would simulate."""
    config = tomllib.loads(CONFIG.read_text())
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == "dc")
    own = {cell["name"]: cell["schematic"] for cell in config.get("cell", [])}
    pattern = config["library"]["schematic"]
    paths = [ROOT / own.get(cell, pattern.format(cell=cell)) for cell in cells]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing {', '.join(missing)}: run 'make netlist' first")
    path = folder / "cells.spice"
    path.write_text("".join(path.read_text() for path in paths))
    return path


def measure(role, process, passives, code, cells):
    folder = WORK / f"{process}_{passives}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    path = folder / "header.spice"
    path.write_text(header(process, passives))
    resistor, capacitors = dc.passives(path, cells, dc.TRIM_VDD, VCM, "passives")
    phases, seconds, _ = dc.trim_run(path, cells, VREFP, VREFN, VCM, code)
    row = {"role": role, "process": process, "passives": passives, "code": code, "r_ohm": resistor,
           "c_farad": capacitors[code], "loop_factor": trim.loop_factor(resistor, capacitors[code]),
           **dict(zip(trim.PHASES, phases))}
    print(f"{role} {process} {passives} code {code}: loop factor {row['loop_factor']:.4f}, phases "
          f"{', '.join(f'{phase:.2f}' for phase in phases)} deg, {seconds:.0f} s", flush=True)
    return row


def write(rows, path):
    lines = [trim.MAP_HEADER, ",".join(trim.MAP_COLUMNS)]
    for row in rows:
        lines.append(",".join([row["role"], row["process"], row["passives"], str(row["code"]), f"{row['r_ohm']:.6g}",
                               f"{row['c_farad']:.6g}", f"{row['loop_factor']:.5f}",
                               *(f"{row[name]:.3f}" for name in trim.PHASES)]))
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Characterise the trim procedure's map on the transistor loop.")
    parser.add_argument("--out", type=pathlib.Path, default=trim.MAP)
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time, one ngspice thread each")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT must name the folder that holds the sky130A kit")
    WORK.mkdir(parents=True, exist_ok=True)
    cells = netlist(WORK)
    points = [("fit", *point, cells) for point in FIT] + [("check", *point, cells) for point in CHECK]
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(measure, *zip(*points)))
    write(rows, args.out)

    # CHECKS
    rows = trim.read_map(args.out)
    lines = trim.fit_map(rows)
    worst = 0.0
    for row in rows:
        estimate = float(np.exp(np.mean([slope * row[name] + offset
                                         for name, (slope, offset, _) in zip(trim.PHASES, lines)])))
        error = estimate / row["loop_factor"] - 1
        print(f"{row['role']} {row['process']} {row['passives']} code {row['code']}: "
              f"map gives {estimate:.4f} for {row['loop_factor']:.4f} ({100 * error:+.1f} %)")
        if row["role"] == "check":
            worst = max(worst, abs(error))
    print(f"wrote {args.out}, worst check {100 * worst:.1f} %")
    if worst > CHECK_LIMIT:
        print(f"trim map: a check above {100 * CHECK_LIMIT:.0f} % uses up the procedure's share of the window",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (dc.BenchError, ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"trim map failed: {error}", file=sys.stderr)
        sys.exit(1)
