import pathlib
import re
import shutil
import subprocess

TIMEOUT = 300               # seconds for each tool
TAIL = 8                    # log lines quoted in an error


class IcarusError(RuntimeError):
    pass


def tail(text, lines=TAIL):
    return "\n".join(text.strip().splitlines()[-lines:])


def run(folder, name, sources, plusargs=()):
    """Compile the sources with iverilog and run them with vvp in folder, returning what vvp printed.

    Both tools write to NAME.log in the folder. A tool that is missing, times out or exits
    non-zero, as vvp does after $fatal, raises IcarusError.
    """
    folder = pathlib.Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} is not on PATH")
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise IcarusError(f"source {source} does not exist")

    sources = [pathlib.Path(source).resolve() for source in sources]
    image = f"{name}.vvp"
    log = folder / f"{name}.log"
    commands = [["iverilog", "-g2012", "-o", image, *map(str, sources)],
                ["vvp", "-n", image, *plusargs]]
    with log.open("w") as out:
        for command in commands:
            try:
                result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                        timeout=TIMEOUT, stdin=subprocess.DEVNULL)
            except subprocess.TimeoutExpired:
                raise IcarusError(f"{command[0]} ran over {TIMEOUT} s, see {log.name}") from None
            out.write("$ " + " ".join(command) + "\n" + result.stdout + result.stderr + "\n")
            if result.returncode != 0:
                raise IcarusError(f"{command[0]} exited with {result.returncode}, see {log.name}:\n"
                                  + tail(result.stdout + result.stderr))
    return result.stdout


def read_figures(text, names):
    """The integer printed as `name = number` for each name, which must be printed exactly once."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise IcarusError(f"the testbench printed {len(values)} lines '{name} = N', not one")
        figures[name] = int(values[0])
    return figures
