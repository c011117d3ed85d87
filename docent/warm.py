"""A second copy of a running ngspice deck that starts every operating point from a solved one.

ngspice solves each analysis's operating point from the devices' initial voltages, and on the
whole amplifier that takes dynamic gmin stepping (about 2000 Newton iterations) every time. With
a .nodeset of every node from an operating point at the same codes it converges in a few
iterations. Nodesets are read when a circuit is loaded, so a deck that runs many AC analyses
solves one operating point, writes it with wrnodev, and loads this copy of itself:

    op
    wrnodev NAME_op.txt
    shell python3 $ROOT/docent/warm.py NAME_op.txt NAME_warm.sp
    source NAME_warm.sp

The copy is the deck that ngspice was started with (read from /proc), without its .control
block, with the operating point as .nodeset lines. It is written next to that deck, so relative
includes resolve as they did. Nodesets do not change the solution, only where Newton starts.

A third argument names a file of probes (sources, capacitors and loads on inner nets) that the
copy alone receives. Its nets are written as in the schematic (xdut.xcore.xcm.cms). An extraction
is flat below the drawn cell and names that net xdut.xcore.xcm_cms, so each dotted net is looked
up among the operating point's nodes with its lower levels joined by "_" until exactly one is
found. A net found in neither form is an error, because ngspice would make it a new floating node.
"""
import os
import sys
from pathlib import Path


class WarmError(RuntimeError):
    """The warm deck could not be written."""


def ngspice_deck(pid=None):
    """Path of the deck that the ngspice process above this one runs (ngspice -b DECK)."""
    pid = os.getppid() if pid is None else pid
    while True:
        try:
            name = Path(f"/proc/{pid}/comm").read_text().strip()
            stat = Path(f"/proc/{pid}/stat").read_text()
        except OSError as error:
            raise WarmError(f"no ngspice above this process ({error})") from None
        if name == "ngspice":
            break
        pid = int(stat.rsplit(")", 1)[1].split()[1])
        if pid <= 1:
            raise WarmError("no ngspice above this process")
    words = Path(f"/proc/{pid}/cmdline").read_bytes().decode().split("\0")
    words = [word for word in words if word]
    if len(words) < 2 or words[-1].startswith("-"):
        raise WarmError(f"ngspice (pid {pid}) was not started with a deck: {' '.join(words)}")
    return Path(f"/proc/{pid}/cwd").resolve() / words[-1]


def nodesets(op_lines):
    """.nodeset lines from the .ic lines that wrnodev writes."""
    found = []
    for line in op_lines:
        words = line.split(None, 1)
        if words and words[0].lower() == ".ic":
            found.append(".nodeset " + words[1].strip())
    if not found:
        raise WarmError("the operating point file holds no node voltage")
    return found


def op_nodes(op_lines):
    """Lower-case names of the nodes in a wrnodev file."""
    names = set()
    for line in nodesets(op_lines):
        inside = line.split("v(", 1)[1].split(")", 1)[0]
        names.add(inside.strip().lower())
    return names


def resolve(net, nodes):
    """The node of the circuit that a net written as in the schematic is."""
    if "." not in net:
        return net
    levels = net.lower().split(".")
    found = []
    for cut in range(len(levels) - 1, 0, -1):
        name = ".".join(levels[:cut]) + "." + "_".join(levels[cut:])
        if name in nodes and name not in found:
            found.append(name)
    if len(found) != 1:
        where = "no node" if not found else "several nodes: " + ", ".join(found)
        raise WarmError(f"probe net {net} is {where} of the circuit")
    return found[0]


# nodes of each element letter that a probe file may hold
PROBE_NODES = {"c": 2, "i": 2, "r": 2, "v": 2, "e": 4, "g": 4}


def probe_lines(lines, nodes):
    """The probe file's element lines with every dotted net resolved (comments kept)."""
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line.rstrip("\n"))
            continue
        count = PROBE_NODES.get(words[0][0].lower())
        if count is None or len(words) <= count:
            raise WarmError(f"not a probe element: {line.strip()}")
        words[1:count + 1] = [resolve(net, nodes) for net in words[1:count + 1]]
        out.append(" ".join(words))
    return out


def probe_held_nodes(lines):
    """Lower-case names of the nets that the probes' own sources hold (undotted, not ground)."""
    held = set()
    for line in lines:
        words = line.split()
        if len(words) < 3 or words[0][0].lower() not in "ev":
            continue
        held.update(net.lower() for net in words[1:3] if "." not in net and net != "0")
    return held


def warm_deck(deck_lines, op_lines, probes=()):
    """The deck without its .control block and its .end, then the probes, nodesets and .end.

    An operating point solved in an earlier warm copy holds the nodes of the probes' own
    sources (the copies p<loop>). Their nodesets are left out, because under KLU a nodeset on a
    node that only a source holds aborts the run.
    """
    kept, inside = [], False
    for line in deck_lines:
        word = line.split(None, 1)[0].lower() if line.strip() else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside and word != ".end":
            kept.append(line.rstrip("\n"))
    if inside:
        raise WarmError("the deck's .control block has no .endc")
    extra = probe_lines(probes, op_nodes(op_lines)) if probes else []
    held = probe_held_nodes(probes)
    kept_sets = [line for line in nodesets(op_lines)
                 if line.split("v(", 1)[1].split(")", 1)[0].strip().lower() not in held]
    return kept + extra + kept_sets + [".end"]


def main(op_file, warm_name, probe_file=None):
    deck = ngspice_deck()
    warm = deck.parent / warm_name
    warm.unlink(missing_ok=True)
    probes = Path(probe_file).read_text().splitlines() if probe_file else ()
    lines = warm_deck(deck.read_text().splitlines(), Path(op_file).read_text().splitlines(), probes)
    warm.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: warm.py OP_FILE WARM_DECK [PROBES]")
    try:
        main(*sys.argv[1:])
    except (WarmError, OSError) as error:
        sys.exit(f"warm.py: {error}")
