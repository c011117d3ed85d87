"""Estimated wire loads of the schematic, written as capacitors on hierarchical node names.

python3 -m docent.wires writes circuit/wires_top.spice: the nets of the top cell and of the
schematic-only blocks rarray and gain_dec. norton is drawn, and its extraction carries its own
wiring, so its nets get no estimate.

The estimate, per net, from the flattened netlist:
- a net inside one block: 8 um of wire for each terminal that it joins (device pitch in a row
  of the block's devices);
- a net that joins blocks (a net of the level above the blocks): 150 um, half the width of the
  core plus the climb to its block;
- a net that joins only two source or drain terminals is a shared diffusion between stacked
  devices and carries no wire;
- supply nets (VDD, VSS, ground) carry none: their sources are ideal;
at 0.1 fF per um (metal 1 or 2 over field oxide, area and fringe together). A terminal is a MOS
drain, gate or source, either end of a resistor or a capacitor; bodies go to wells and are not
counted.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

from .errors import MeasureError

FF_PER_UM = 0.1
UM_PER_TERMINAL = 8.0
UM_BETWEEN_BLOCKS = 150.0
SUPPLIES = {"vdd", "vss", "0"}
ASSEMBLIES = {"docent_gain", "norton"}


class Netlist:
    """Subcircuits of hand-written SPICE files: name -> (ports, elements)."""

    def __init__(self, paths):
        self.subckts = {}
        for path in paths:
            self._read(Path(path))

    def _read(self, path):
        current = None
        for number, raw in enumerate(path.read_text().splitlines(), 1):
            line = raw.split("$", 1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                raise MeasureError(f"{path}:{number}: continuation lines are not read")
            words = line.lower().split()
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise MeasureError(f"{path}:{number}: .subckt without a name")
                current = (words[1], [w for w in words[2:] if "=" not in w], [])
                self.subckts[words[1]] = current[1:]
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] in "xrcm":
                nodes = [w for w in words[1:] if "=" not in w]
                if len(nodes) < 2:
                    raise MeasureError(f"{path}:{number}: element {words[0]} has no model")
                current[2].append((words[0], nodes[:-1], nodes[-1]))

    def terminals(self, top, prefix):
        """Every terminal of the kit devices below subcircuit `top` as (net, kind, block).

        Nets are named by their full hierarchical path under `prefix` (ngspice's flattened
        names), and `top`'s own ports by the bench's nets of the same names (VSS is ground); kind is 'diff' for a MOS source or drain, 'other' otherwise; block is the
        path of the block instance that holds the device (a child of an assembly cell,
        docent_gain or norton).
        """
        out = []
        ports = self.subckts[top][0] if top in self.subckts else []
        pins = {port: "0" if port == "vss" else port for port in ports}
        self._walk(top, prefix, pins, out, None)
        return out

    def _walk(self, name, path, binding, out, block):
        if name not in self.subckts:
            raise MeasureError(f"subcircuit {name} is not defined")
        ports, elements = self.subckts[name]

        def net(node):
            return binding.get(node, f"{path}.{node}" if path else node)

        for inst, nodes, model in elements:
            here = f"{path}.{inst}" if name in ASSEMBLIES else block
            if model.startswith("sky130_fd_pr__"):
                if "fet" in model:
                    if len(nodes) != 4:
                        raise MeasureError(f"{path}.{inst}: a MOS with {len(nodes)} nodes")
                    drain, gate, source = nodes[:3]
                    out += [(net(drain), "diff", here), (net(gate), "other", here),
                            (net(source), "diff", here)]
                else:
                    out += [(net(node), "other", here) for node in nodes[:2]]
            else:
                child_ports = self.subckts.get(model, (None,))[0]
                if child_ports is None:
                    raise MeasureError(f"{path}.{inst}: subcircuit {model} is not defined")
                if len(child_ports) != len(nodes):
                    raise MeasureError(f"{path}.{inst}: {len(nodes)} nodes for {len(child_ports)} ports")
                inner = {port: net(node) for port, node in zip(child_ports, nodes)}
                self._walk(model, f"{path}.{inst}", inner, out, here)


def estimate(terminals):
    """Wire load in fF of each net, by the rules of the module text."""
    joined = defaultdict(list)
    for net, kind, block in terminals:
        joined[net].append((kind, block))
    loads = {}
    for net, ends in joined.items():
        if net.rsplit(".", 1)[-1] in SUPPLIES or len(ends) < 2:
            continue
        if len(ends) == 2 and all(kind == "diff" for kind, _ in ends):
            continue
        blocks = {block for _, block in ends}
        length = UM_BETWEEN_BLOCKS if len(blocks) > 1 else UM_PER_TERMINAL * len(ends)
        loads[net] = round(FF_PER_UM * length, 2)
    return loads


def deck_lines(loads, tag):
    lines = []
    for number, (net, femto) in enumerate(sorted(loads.items()), 1):
        lines.append(f"cw{tag}{number} {net} 0 {femto:g}f")
    return lines


def write(path, title, loads, tag):
    text = [f"* {title}",
            "* generated by python3 -m docent.wires from the circuit files: do not edit, rerun it",
            f"* {len(loads)} nets; the rules are in docent/wires.py"]
    Path(path).write_text("\n".join(text + deck_lines(loads, tag)) + "\n")


def main(root="."):
    root = Path(root)
    circuit = root / "circuit"
    files = sorted(circuit.glob("*.spice"))
    files = [f for f in files if not f.name.startswith("wires_")]
    netlist = Netlist(files)
    top = netlist.terminals("docent_gain", "xdut")
    rest = {net: load for net, load in estimate(top).items() if not net.startswith("xdut.xcore.")}
    write(circuit / "wires_top.spice", "wire loads of the top cell, rarray and gain_dec, estimated", rest, "t")
    print(f"wires: {len(rest)} nets in the top cell and its schematic blocks")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else ".")
    except (MeasureError, OSError) as error:
        sys.exit(f"wires: {error}")
