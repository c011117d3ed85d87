"""docent_cal from reset in Icarus: no output may be unknown (x or z) once reset is asserted."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "bench" / "cal_reset_tb.sv", ROOT / "rtl" / "docent_cal.sv"]


def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not installed: the reset test cannot run")
    return path


def test_reset_leaves_no_unknown_output(tmp_path):
    vvp_file = tmp_path / "cal_reset_tb.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(vvp_file)] + [str(s) for s in SOURCES],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(vvp_file)], capture_output=True, text=True, timeout=120)
    output = ran.stdout + ran.stderr
    assert ran.returncode == 0, output
    assert "cal_reset_tb PASS" in output, output
    assert "FAIL" not in output, output
