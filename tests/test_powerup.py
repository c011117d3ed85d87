"""The power-up of the startup and supply benches on a stand-in amplifier whose outputs follow VCM
through an RC: with a short time constant the power-up ends at the live operating point, with
10 ms it is still far from it at 300 us, as a dead start would be, and the rows must fail."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

STAND_IN = """* stand-in amplifier
.param vdd=1.8 tau={tau}
.subckt core VDD OUTP OUTN VCM IBIAS
rx VDD xtrim_x 100k
rx0 xtrim_x 0 100k
rb IBIAS 0 100k
rslow VCM slow {{tau/1n}}
cslow slow 0 1n
eop OUTP 0 slow 0 1
eon OUTN 0 slow 0 1
.ends
.subckt amplifier VDD VSS INP INN OUTP OUTN VCM IBIAS G0 G1 G2 F0 F1 F2 T0 T1 T2 T3 T4 T5
xcore VDD OUTP OUTN VCM IBIAS core
rinp INP VSS 1meg
rinn INN VSS 1meg
.ends
.include {conditions}
xdut VDD 0 INP INN OUTP OUTN VCM IBIAS G0 G1 G2 F0 F1 F2 T0 T1 T2 T3 T4 T5 amplifier
"""


def run(tmp_path, bench, tau):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed: the power-up test cannot run")
    (tmp_path / "fixture.spice").write_text(STAND_IN.format(tau=tau, conditions=ROOT / "bench/conditions.spice"))
    shutil.copy(ROOT / "bench/powerup.spice", tmp_path)
    deck = (ROOT / "bench" / bench).read_text().replace("$ROOT", str(ROOT))
    (tmp_path / bench).write_text(deck)
    done = subprocess.run(["ngspice", "-b", bench], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"(?im)^\s*error", output), output
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def test_supply_live(tmp_path):
    figures = run(tmp_path, "supply.sp", "1u")
    assert figures["supply_live"] == 1
    assert figures["idd_ua"] == pytest.approx(10.0, rel=1e-3)


def test_supply_dead_start_prints_no_current(tmp_path):
    figures = run(tmp_path, "supply.sp", "10m")
    assert figures["supply_live"] == 0
    assert "idd_ua" not in figures


def test_startup_live(tmp_path):
    figures = run(tmp_path, "startup.sp", "1u")
    assert figures["startup_live"] == 1 and figures["late_live"] == 1
    assert 0 < figures["settle_us"] < 20
    assert 0 <= figures["late_settle_us"] < 20


def test_startup_dead_start_fails(tmp_path):
    figures = run(tmp_path, "startup.sp", "10m")
    assert figures["startup_live"] == 0 and figures["late_live"] == 0
    assert figures["settle_us"] == 290
    assert figures["late_settle_us"] == 140
