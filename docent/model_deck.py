"""Decks of the Verilog-A model: its compilation and the common conditions around it."""

import resource
import subprocess
import sys

from .deck import BENCH, ROOT
from .errors import MeasureError

SOURCE = ROOT / "model" / "docent_gain.va"
CARD = "fitted"


def compile_model(folder):
    """model/docent_gain.va compiled into folder; openvaf's report goes to stderr."""
    osdi = folder.resolve() / "docent_gain.osdi"
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("openvaf is not installed") from None
    sys.stderr.write(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf exited {done.returncode} on {SOURCE}")
    return osdi


def model_fixture():
    """bench/fixture.spice with the model in place of the top cell and its wire loads.

    The common conditions (bench/conditions.spice) are written in, since the deck runs in another
    folder; the circuit and wire-load includes are left out.
    """
    out, placed, conditions = [], False, False
    for line in (BENCH / "fixture.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if words[1] == "conditions.spice":
                out.append((BENCH / "conditions.spice").read_text().rstrip("\n"))
                conditions = True
            continue
        if words and words[0].lower() == "xdut":
            out.append("n" + " ".join(words[:-1])[1:] + f" {CARD}")
            placed = True
            continue
        out.append(line)
    if not placed or not conditions:
        raise MeasureError("bench/fixture.spice has no xdut line or no conditions include for the model")
    return "\n".join(out) + "\n"


def run(folder, name, text, model=False):
    """ngspice in batch mode on one deck written into folder; the log, or MeasureError.

    With model set, a parameter that the compiled model does not know also fails the run,
    because ngspice only warns and drops it.
    """
    folder = folder.resolve()
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                          timeout=3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    sys.stderr.write(f"{name}: ngspice took {seconds:.1f} s of cpu\n")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited {done.returncode} on {path}")
    for line in log.splitlines():
        if line.lstrip().lower().startswith(("error", "fatal")):
            raise MeasureError(f"ngspice on {path}: {line.strip()}")
        if model and "unrecognized parameter" in line:
            raise MeasureError(f"ngspice on {path}: {line.strip()}")
    return log
