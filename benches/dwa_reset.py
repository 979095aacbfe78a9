import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import icarus  # noqa: E402

SOURCES = ("rtl/tb/dwa_reset_tb.sv", "rtl/dwa.sv")
FIGURE = "unknown_outputs"


class BenchError(RuntimeError):
    pass


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")

    text = icarus.run(folder, "dwa_reset", [ROOT / source for source in SOURCES])
    figures = icarus.read_figures(text, [FIGURE])
    for line in text.splitlines():
        if "unknown output bits" in line:
            print(line, file=sys.stderr)
    print(f"{FIGURE} = {figures[FIGURE]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, icarus.IcarusError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
