import re
import shutil
import subprocess
from pathlib import Path

import pytest

from docent.warm import WarmError, nodesets, warm_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NGSPICE = shutil.which("ngspice")


def test_the_copy_keeps_the_circuit_and_drops_the_control_block():
    deck = ["* title", "r1 a 0 1k", ".control", "op", "ac dec 10 1 1k", ".endc", ".param x=1", ".end"]
    op = ["* Intermediate Transient Solution", ".ic v(a) = 1.5", ".ic v(xdut.b) = -2e-3"]
    assert warm_deck(deck, op) == ["* title", "r1 a 0 1k", ".param x=1",
                                   ".nodeset v(a) = 1.5", ".nodeset v(xdut.b) = -2e-3", ".end"]


def test_an_empty_operating_point_is_refused():
    with pytest.raises(WarmError, match="no node voltage"):
        nodesets(["* Circuit: x", ""])


def test_an_open_control_block_is_refused():
    with pytest.raises(WarmError, match="no .endc"):
        warm_deck(["* t", ".control", "op"], [".ic v(a) = 1"])


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not on PATH")
def test_ngspice_starts_the_copy_from_the_operating_point(tmp_path):
    deck = (CASES / "warm_ladder.sp").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "warm_ladder.sp").write_text(deck)
    run = subprocess.run([NGSPICE, "-b", str(tmp_path / "warm_ladder.sp")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    iterations = [int(n) for n in re.findall(r"Total iterations = (\d+)", run.stdout)]
    cold = float(re.search(r"^cold = (\S+)", run.stdout, re.M).group(1))
    warm = float(re.search(r"^warm = (\S+)", run.stdout, re.M).group(1))
    assert (tmp_path / "warm_ladder_warm.sp").is_file()
    assert len(iterations) == 2 and iterations[1] < iterations[0]
    assert warm == pytest.approx(cold, rel=1e-4)


EXTRACTED = [".ic v(xdut.vgp) = 0.9", ".ic v(xdut.xcore.xcm_cms) = 0.9", ".ic v(outp) = 0.9"]
SCHEMATIC = [".ic v(xdut.vgp) = 0.9", ".ic v(xdut.xcore.xcm.cms) = 0.9", ".ic v(outp) = 0.9"]
PROBES = ["* hold", "chold xdut.xcore.xcm.cms 0 1e-18", "efap pfap 0 xdut.vgp 0 1", "couth OUTP 0 1"]


def test_probes_reach_the_same_net_in_both_views():
    for op, cms in ((EXTRACTED, "xdut.xcore.xcm_cms"), (SCHEMATIC, "xdut.xcore.xcm.cms")):
        lines = warm_deck(["* t", ".end"], op, PROBES)
        assert lines[1:5] == ["* hold", f"chold {cms} 0 1e-18", "efap pfap 0 xdut.vgp 0 1",
                              "couth OUTP 0 1"]


def test_a_probe_on_a_net_of_neither_view_is_refused():
    with pytest.raises(WarmError, match="xdut.xcore.xcm.cmx is no node"):
        warm_deck(["* t", ".end"], EXTRACTED, ["chold xdut.xcore.xcm.cmx 0 1e-18"])
    with pytest.raises(WarmError, match="not a probe element"):
        warm_deck(["* t", ".end"], EXTRACTED, ["xsub xdut.vgp 0 box"])


def test_an_op_from_a_warm_copy_sets_no_node_that_a_probe_source_holds():
    op = EXTRACTED + [".ic v(pfap) = 0.9"]
    lines = warm_deck(["* t", ".end"], op, PROBES)
    assert ".nodeset v(pfap) = 0.9" not in lines
    assert ".nodeset v(outp) = 0.9" in lines
    assert ".nodeset v(xdut.vgp) = 0.9" in lines
