"""Decks for the command benches (iq, trim), which signoff runs once per corner and sample.

signoff hands a command bench three files through the environment (its help, "spec"):
SIGNOFF_HEADER (the corner's models, temperature, seed and .param vdd), SIGNOFF_NETLIST (the
listed cells: norton, rarray, gain_dec) and SIGNOFF_DIR (the run's own folder). A command bench
writes its decks there, includes those two files, and must exit non-zero when a simulation fails.
The decks here add the top cell and the fixture of the plain benches (bench/fixture.spice), so
the conditions are the specification's, as in every other bench.
"""

import os
import resource
from pathlib import Path

from .errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"


def need_env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set: this script is a signoff command bench")
    return value


def header_text():
    """The corner's header, as signoff wrote it."""
    path = Path(need_env("SIGNOFF_HEADER"))
    if not path.is_file():
        raise MeasureError(f"{path}: no header file")
    return path.read_text()


TYPICAL_MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def typical_header(pdk_root=None):
    """The typical corner of the specification (tt, 1.8 V, 27 C), for ratios against typical.

    The kit's combined model files are included one by one, as in the header that signoff
    writes for tt, because `.lib sky130.lib.spice tt` takes about 12 s to load.
    """
    pdk_root = pdk_root or need_env("PDK_ROOT")
    combined = Path(pdk_root) / "sky130A/libs.tech/combined"
    lines = ["* tt, 1.8 V, 27 C",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in TYPICAL_MODELS:
        path = combined / name
        if not path.is_file():
            raise MeasureError(f"{path}: a model file of the kit's typical corner is missing")
        lines.append(f".include {path}")
    lines += [".option seed=1", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def same_circuit(first, second):
    """True when two decks differ in comments, blank lines and spacing alone."""
    def words(text):
        return [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return words(first) == words(second)


def bench_body(name):
    """A plain bench deck without its title and .end, with its includes made absolute and $ROOT
    set to the project's root, as signoff does for the decks that it runs itself."""
    path = BENCH / name
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".end":
            continue
        if words and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {(path.parent / words[1]).resolve()}"
        out.append(line)
    return "\n".join(out) + "\n"


def deck(title, header, body, netlist=None):
    """A whole deck: title, header, the cells, then the body."""
    netlist = netlist or need_env("SIGNOFF_NETLIST")
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist}: no netlist of the cells")
    return f"* {title}\n{header}\n.include {netlist}\n{body}\n.end\n"


def record_cpu(folder):
    """Appends the cpu time of this command bench, its own and its finished children's, to
    cpu.txt in its run folder (the time table of make test reads it)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    with open(Path(folder) / "cpu.txt", "a") as handle:
        handle.write(f"bench {seconds:.2f}\n")
