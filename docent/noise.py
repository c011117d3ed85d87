"""Noise contributors from ngspice's noise plot, devices and resistors alike.

`print all` in the noise plot of a one-point .noise run names the output noise density (V/rtHz)
of a MOS as onoise.m.<instance path>.m<model> with its parts after further dots (.id, .1overf,
...), and that of a resistor as onoise_r.<instance path>.rbody and .rhead with their parts after
an underscore (rbody_thermal, rbody_1overf). Contributors are summed in power by instance.

An extraction numbers its devices (x525) but keeps the schematic's net names, flattened (xfap/GP
becomes xfap_gp). Each extracted MOS finger is named after the schematic device with the same
kind, gate, body and pair of channel nets, and each chain of resistor segments after the
schematic resistor between the same two nets, so that fingers and segments sum into the device
they draw.
"""

import math
import re
from collections import defaultdict

from .errors import MeasureError

_LINE = re.compile(r"\s*(\S+)\s*=\s*(\S+)\s*$")
_MOS = re.compile(r"^onoise\.m\.(?P<path>.+)\.m?sky130_fd_pr__\w+$")
_RESISTOR = re.compile(r"^onoise_r\.(?P<path>.+)\.(rbody|rhead)$")


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"noise listing: {match[2]!r} is not a number ({match[1]})") from None
    return values


def contributors(values):
    """(to_input, {instance path: output noise power in V^2/Hz}) from the listing's values."""
    for need in ("onoise_spectrum", "inoise_spectrum"):
        if need not in values or not math.isfinite(values[need]) or values[need] <= 0:
            raise MeasureError(f"noise listing has no usable {need}")
    powers = {}
    for name, value in values.items():
        match = _MOS.match(name) or _RESISTOR.match(name)
        if not match:
            continue
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise listing: {name} = {value}")
        path = match["path"]
        powers[path] = powers.get(path, 0.0) + value ** 2
    if not powers:
        raise MeasureError("noise listing names no device or resistor")
    return values["inoise_spectrum"] / values["onoise_spectrum"], powers


def largest(text, count=5, names=None):
    """The `count` largest contributors: (path, input-referred nV/rtHz, share of the total power).

    `names` (from extracted_names) renames extracted devices before they are summed.
    """
    to_input, powers = contributors(read_values(text))
    if names:
        powers = renamed(powers, names)
    total = sum(powers.values())
    ranked = sorted(powers.items(), key=lambda item: -item[1])[:count]
    return [(path, 1e9 * math.sqrt(power) * to_input, power / total) for path, power in ranked]


_SPLIT = re.compile(r"_\d+p\d+$")


def _statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_subckts(text):
    """{name: (ports, [(instance, nodes, model)])} for the subcircuits of a SPICE text, in lower case."""
    cells = {}
    name = None
    for line in _statements(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            cells[name][1].append((words[0], nodes[:-1], nodes[-1]))
    return cells


def flatten(cells, top):
    """[(dotted instance path, model, nets)] of the leaf devices under `top`, nets named as an
    extraction names them: the top's own, else the instance path joined by underscores."""
    if top not in cells:
        raise MeasureError(f"no subcircuit {top}")
    leaves = []

    def walk(cell, path, nets):
        for instance, nodes, model in cells[cell][1]:
            mapped = [nets.get(node, "_".join(path + [node])) for node in nodes]
            if model in cells:
                inner = dict(zip(cells[model][0], mapped))
                walk(model, path + [instance], inner)
            else:
                leaves.append((".".join(path + [instance]), model, mapped))

    walk(top, [], {port: port for port in cells[top][0]})
    return leaves


def _kind(model):
    return _SPLIT.sub("", model.replace("sky130_fd_pr__", ""))


def _chains(devices, common):
    """Devices of one kind joined in series through nets outside `common`: a MOS with the same
    gate and body, a resistor segment with another. [(members, key)] with the key made of the
    kind, the gate and body of a MOS, and the chain's ends on common nets."""
    parent = {}

    def root(item):
        while parent.setdefault(item, item) != item:
            item = parent[item]
        return item

    sorts = {}
    for name, model, nodes in devices:
        kind = _kind(model)
        if "fet" in kind:
            drain, gate, source, body = nodes[:4]
            sorts[name] = ((kind, gate, body), (drain, source))
        elif kind.startswith("res_"):
            sorts[name] = ((kind,), tuple(nodes[:2]))
    for name, (sort, ends) in sorts.items():
        for node in ends:
            if node not in common:
                parent[root((sort, node))] = root(name)
        root(name)
    members = defaultdict(list)
    for name in sorts:
        members[root(name)].append(name)
    chains = []
    for names in members.values():
        sort = sorts[names[0]][0]
        ends = frozenset(node for name in names for node in sorts[name][1] if node in common)
        chains.append((names, sort + (ends,)))
    return chains


def _group(paths):
    if len(paths) == 1:
        return paths[0]
    heads = {path.rsplit(".", 1)[0] for path in paths}
    if len(heads) == 1 and all("." in path for path in paths):
        head = heads.pop()
        return head + ".{" + ",".join(sorted(path.rsplit(".", 1)[1] for path in paths)) + "}"
    return "{" + ",".join(sorted(paths)) + "}"


def extracted_names(extracted, schematic, top):
    """{extracted instance: schematic path} for the MOS and resistors of `top`'s extraction.

    Fingers and segments are matched as chains (see _chains) over the nets that both netlists
    name. A device that matches nothing keeps its number with what it is: a dummy when all four
    terminals of a MOS share one net, else its kind and nets."""
    if top not in extracted:
        raise MeasureError(f"the extraction has no subcircuit {top}")
    leaves = flatten(schematic, top)
    devices = extracted[top][1]
    common = {net for _, _, nets in leaves for net in nets} & {node for _, nodes, _ in devices for node in nodes}
    paths_of = defaultdict(list)
    for paths, key in _chains(leaves, common):
        paths_of[key].extend(paths)
    named = {}
    for names, key in _chains([(name, model, nodes) for name, nodes, model in devices], common):
        label = _group(paths_of[key]) if key in paths_of else None
        for name in names:
            named[name] = label
    for name, nodes, model in devices:
        if name not in named or named[name]:
            continue
        kind = _kind(model)
        terminals = nodes[:4] if "fet" in kind else nodes[:2]
        if len(set(terminals)) == 1:
            named[name] = f"{name} (dummy {kind})"
        else:
            named[name] = f"{name} ({kind} {' '.join(terminals)})"
    return named


def renamed(powers, names):
    """Powers by instance path with extracted devices (a path component in `names`) renamed and summed."""
    summed = defaultdict(float)
    for path, power in powers.items():
        parts = path.split(".")
        for index, part in enumerate(parts):
            if part in names:
                path = ".".join(parts[:index] + [names[part]])
                break
        summed[path] += power
    return dict(summed)
