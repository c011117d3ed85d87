"""Figures of docent_cal's routed block, from the report that flow/report.tcl writes.

The report has one figure a line, as words: "design docent_cal", "period_ns 100",
"setup_slack_ns slow -0.12", "port_bits trim 6", "drc_errors 0", "flow_seconds 143".
Every corner of the flow must be there, and the period must be the one asked for. A slack
as large as the period means that no path was timed (OpenSTA gives 1e30 then), so it is
refused as well.
"""

import math
import re
from pathlib import Path

from .errors import MeasureError

CORNERS = ("slow", "fast")
DESIGN = "docent_cal"
PERIOD_NS = 100.0
PORTS = ("trim", "cal_gain", "cal_fine", "gain", "fine")


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"flow report: not a number in {line!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"flow report: {line!r} is not finite")
    return value


def _count(text, line):
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"flow report: not a count in {line!r}")
    return int(text)


def parse_report(text, period_ns=PERIOD_NS):
    """The figures of one report, as a dict; MeasureError if any is missing or garbled."""
    design = None
    period = None
    drc = None
    seconds = None
    setup = {}
    hold = {}
    bits = {}

    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "design" and len(words) == 2:
            design = words[1]
        elif key == "period_ns" and len(words) == 2:
            period = _number(words[1], line)
        elif key in ("instances", "registers") and len(words) == 2:
            _count(words[1], line)
        elif key in ("setup_slack_ns", "hold_slack_ns") and len(words) == 3:
            table = setup if key == "setup_slack_ns" else hold
            if words[1] in table:
                raise MeasureError(f"flow report: {key} {words[1]} given twice")
            table[words[1]] = _number(words[2], line)
        elif key == "port_bits" and len(words) == 3:
            bits[words[1]] = _count(words[2], line)
        elif key == "drc_errors" and len(words) == 2:
            drc = _count(words[1], line)
        elif key == "flow_seconds" and len(words) == 2:
            seconds = _count(words[1], line)
        else:
            raise MeasureError(f"flow report: unknown line {line!r}")

    if design != DESIGN:
        raise MeasureError(f"flow report: design {design!r}, not {DESIGN}")
    if period is None or abs(period - period_ns) > 1e-6 * period_ns:
        raise MeasureError(f"flow report: clock period {period} ns, not {period_ns} ns")
    for name, table in (("setup_slack_ns", setup), ("hold_slack_ns", hold)):
        if set(table) != set(CORNERS):
            raise MeasureError(f"flow report: {name} for corners {sorted(table)}, not {list(CORNERS)}")
        for corner, slack in table.items():
            if abs(slack) >= period:
                raise MeasureError(f"flow report: {name} {corner} {slack} is no timed path")
    missing = [port for port in PORTS if port not in bits]
    if missing:
        raise MeasureError(f"flow report: no port_bits for {', '.join(missing)}")
    if drc is None:
        raise MeasureError("flow report: no drc_errors line")
    if seconds is None:
        raise MeasureError("flow report: no flow_seconds line")

    return {
        "period_ns": period,
        "setup": setup,
        "hold": hold,
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "drc_errors": drc,
        "port_bits": bits,
        "flow_seconds": seconds,
    }


def read_report(path, period_ns=PERIOD_NS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no flow report")
    return parse_report(path.read_text(), period_ns)


def count_drc(text):
    """Violations in a DRC file of OpenROAD's detailed router (check_drc, -output_drc).

    Each violation is a "violation type:" line followed by indented lines (srcs, bbox); any
    other line means the file is not what the count assumes.
    """
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise MeasureError(f"DRC file: unexpected line {line!r}")
    return count


def read_drc(path, reported):
    """The count of the DRC file at PATH, which must equal the count that the report gives."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no DRC file")
    count = count_drc(path.read_text())
    if count != reported:
        raise MeasureError(f"{path}: {count} violations, the report says {reported}")
    return count


def subckt_pins(text, name):
    """The pins of .subckt NAME in a SPICE netlist, continuation lines joined."""
    joined = re.sub(r"\n\s*\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise MeasureError(f"netlist: no .subckt {name}")


def bus_width(pins, prefix):
    """Bits of the bus PREFIX0, PREFIX1, ... among the pins; they must run from 0 without a gap."""
    indices = sorted(int(pin[len(prefix):]) for pin in pins if re.fullmatch(rf"{prefix}\d+", pin, re.I))
    if not indices or indices != list(range(len(indices))):
        raise MeasureError(f"netlist: pins {prefix}0.. are {indices}, not a bus from 0")
    return len(indices)


def check_interface(bits, netlist_text):
    """The routed block's trim, gain and fine buses against the pins they drive in the amplifier.

    trim drives T0.. of norton (the offset trim, through cdn6); gain and cal_gain carry the
    gain code that gain_dec decodes from G0.., fine and cal_fine the fine code from F0..
    """
    trim = bus_width(subckt_pins(netlist_text, "norton"), "T")
    decoder = subckt_pins(netlist_text, "gain_dec")
    gain = bus_width(decoder, "G")
    fine = bus_width(decoder, "F")
    if bits["trim"] != trim:
        raise MeasureError(f"trim has {bits['trim']} bits, norton has {trim} trim pins")
    for port, width, what in (("gain", gain, "gain"), ("cal_gain", gain, "gain"), ("fine", fine, "fine"),
                              ("cal_fine", fine, "fine")):
        if bits[port] != width:
            raise MeasureError(f"{port} has {bits[port]} bits, gain_dec has {width} {what} pins")
    return {"trim_bits": trim, "gain_bits": gain, "fine_bits": fine}
