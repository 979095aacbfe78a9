import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/murdel.toml"


def fail(message):
    print(f"make model: {message}", file=sys.stderr)
    sys.exit(2)


def arguments():
    parser = argparse.ArgumentParser(description="Run the error-and-noise model bench at one corner and print its tone figures.")
    parser.add_argument("--range", dest="range_name", default="hi")
    parser.add_argument("--amp", default="-3")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", default="")
    parser.add_argument("--noise", default="1")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--at-least", dest="at_least", default="",
                        help="exit 1 unless the range's SNDR reaches this many dB")
    args = parser.parse_args()
    if args.range_name not in ("hi", "lo"):
        fail(f"RANGE must be hi or lo, not {args.range_name!r}")
    try:
        amplitude = float(args.amp)
    except ValueError:
        fail(f"AMP must be a number in dBFS, not {args.amp!r}")
    if not math.isfinite(amplitude) or amplitude > 0:
        fail(f"AMP is in dBFS and must not exceed 0, not {args.amp}")
    if args.code and not re.fullmatch(r"\d+", args.code):
        fail(f"CODE must be a trim code 0 to 15, not {args.code!r}")
    if args.code and int(args.code) > 15:
        fail(f"CODE must be a trim code 0 to 15, not {args.code}")
    if args.noise not in ("0", "1"):
        fail(f"NOISE must be 0 or 1, not {args.noise!r}")
    if not re.fullmatch(r"[a-z_]+", args.corner):
        fail(f"CORNER must name one corner, not {args.corner!r}")
    return args, amplitude


def main():
    args, amplitude = arguments()
    view = "schematic" if args.schematic else "extracted"
    out = ROOT / "build" / "model" / f"{args.corner}_{view}"
    command = ["signoff", "sim", CONFIG, "model", "--corner", args.corner, "--samples", "0",
               "--at", f"amp={amplitude:g}", "--at", f"noise={args.noise}", "-j", "1", "--out", str(out)]
    if args.code:
        command += ["--at", f"code={args.code}"]
    if args.schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    logs = sorted(out.glob("spec/model/*/command.log"))
    if result.returncode != 0 or len(logs) != 1:
        print(result.stderr, end="", file=sys.stderr)
        fail("the model bench did not run (see its command.log under build/model)")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", logs[0].read_text()))
    names = [f"sndr_{args.range_name}_db", f"hd2_{args.range_name}_dbc", f"hd3_{args.range_name}_dbc", "trim_code"]
    missing = [name for name in names if name not in figures]
    if missing:
        fail("the model bench printed no " + ", ".join(missing))
    source = f"model, {args.corner}, {view} core, trim code {figures['trim_code']}, noise {'on' if args.noise == '1' else 'off'}"
    for name in names[:3]:
        print(f"{name} = {figures[name]}  ({source})")
    picture = logs[0].parent / f"spectrum_{args.range_name}.png"
    if not picture.is_file():
        fail("the model bench wrote no spectrum")
    target = out.parent / f"spectrum_{args.corner}_{args.range_name}.png"
    shutil.copyfile(picture, target)
    print(f"spectrum: {target.relative_to(ROOT)}")
    if args.at_least:
        if float(figures[names[0]]) < float(args.at_least):
            print(f"{names[0]} {figures[names[0]]} dB is below {args.at_least} dB", file=sys.stderr)
            sys.exit(1)


if __name__ == "__main__":
    main()
