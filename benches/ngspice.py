import pathlib
import resource
import subprocess

# The same start-up lines that signoff gives its decks, so that command benches and decks
# simulate alike. The compatibility mode moves op-amp common modes by up to 20 mV.
START_LINES = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]


def run(folder, name, text):
    """Write name.sp into folder, run it in batch and return its log and the CPU seconds it took."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(START_LINES) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return result.returncode, log, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


def cpu_seconds():
    """User and system CPU seconds of this process and of every simulation it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
