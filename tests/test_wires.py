from pathlib import Path

import pytest

from docent import wires
from docent.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wires"


def loads_of(name):
    netlist = wires.Netlist([CASES / name])
    return wires.estimate(netlist.terminals("docent_gain", "xdut"))


def test_known_loads():
    loads = loads_of("blocks.spice")
    # mid joins block a (drain of xm1, r1, c1) and block b (two gates, c1): between blocks
    assert loads["xdut.mid"] == pytest.approx(15.0)
    # in: the two gates and the capacitor of block a
    assert loads["in"] == pytest.approx(2.4)
    # out: block b's output, drain, resistor and capacitor ends inside xb: 3 x 8 um
    assert loads["out"] == pytest.approx(2.4)


def test_shared_diffusion_and_supplies_carry_none():
    loads = loads_of("blocks.spice")
    assert "xdut.xa.s" not in loads
    assert not any(net.rsplit(".", 1)[-1] in ("vdd", "vss", "0") for net in loads)


def test_undefined_subcircuit_fails():
    netlist = wires.Netlist([CASES / "garbled.spice"])
    with pytest.raises(MeasureError):
        netlist.terminals("docent_gain", "xdut")


def test_missing_file_fails():
    with pytest.raises(OSError):
        wires.Netlist([CASES / "absent.spice"])


def test_committed_files_are_current(tmp_path):
    (tmp_path / "circuit").mkdir()
    for path in (ROOT / "circuit").glob("*.spice"):
        if not path.name.startswith("wires_"):
            (tmp_path / "circuit" / path.name).write_text(path.read_text())
    wires.main(tmp_path)
    for name in ("wires_top.spice",):
        assert (tmp_path / "circuit" / name).read_text() == (ROOT / "circuit" / name).read_text(), \
            f"circuit/{name} is stale: run python3 -m docent.wires"
