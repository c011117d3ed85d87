"""bench/iq.py refuses a supply run that is not the live operating point's."""
import importlib.util
import subprocess
from pathlib import Path

import pytest

from docent.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("iq", ROOT / "bench/iq.py")
iq = importlib.util.module_from_spec(spec)
spec.loader.exec_module(iq)


def fake_ngspice(monkeypatch, output):
    monkeypatch.setattr(iq.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, output, ""))


def test_live_run_gives_its_current(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "supply_live = 1.0000000000e+00\nidd_ua = 3.6850800000e+01\n")
    assert iq.supply_current(tmp_path, "corner", "* deck\n") == pytest.approx(36.8508)


def test_dead_run_is_refused(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "idd_c0_ua = 2.0\nsupply_live = 0.0000000000e+00\n")
    with pytest.raises(MeasureError, match="live operating point"):
        iq.supply_current(tmp_path, "corner", "* deck\n")


def test_transient_op_fallback_is_refused(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Transient op started\nsupply_live = 1.0\nidd_ua = 36.85\n")
    with pytest.raises(MeasureError, match="transient op"):
        iq.supply_current(tmp_path, "corner", "* deck\n")
