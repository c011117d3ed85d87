"""Noise contributors from ngspice's noise plot, devices and resistors alike.

`print all` in the noise plot of a one-point .noise run names the output noise density (V/rtHz)
of a MOS as onoise.m.<instance path>.m<model> with its parts after further dots (.id, .1overf,
...), and that of a resistor as onoise_r.<instance path>.rbody and .rhead with their parts after
an underscore (rbody_thermal, rbody_1overf). Contributors are summed in power by instance.
"""

import math
import re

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


def largest(text, count=5):
    """The `count` largest contributors: (path, input-referred nV/rtHz, share of the total power)."""
    to_input, powers = contributors(read_values(text))
    total = sum(powers.values())
    ranked = sorted(powers.items(), key=lambda item: -item[1])[:count]
    return [(path, 1e9 * math.sqrt(power) * to_input, power / total) for path, power in ranked]
