"""Blackman's return ratio on a loop whose return ratio is known, and the loops post script.

The loop of tests/cases/blackman_two_pole.sp: port p (Rp || Cp) drives a transconductor
g1 into m (Rm || Cm), which drives g2 back into p. Holding m kills the loop, and
T = g1 g2 Zm Zp.
"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from docent.blackman import blackman_return_ratio, magnitude_db_at, read_blackman
from docent.errors import MeasureError
from docent.loop import phase_margin

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NGSPICE = shutil.which("ngspice")

G1, G2 = 1e-3, 10e-6
RM, FM = 1e6, 1e3
RP, FP = 100e3, 400e3


def exact_t(f):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    zm = RM / (1 + s / (2 * math.pi * FM))
    zp = RP / (1 + s / (2 * math.pi * FP))
    return G1 * G2 * zm * zp


def port_impedances(f):
    """Z at p with the loop alive and with m held, from the loop's equations."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    zp = RP / (1 + s / (2 * math.pi * FP))
    return zp / (1 + exact_t(f)), zp


def write_wrdata(path, f, z):
    """One complex vector in the layout of `wrdata` with wr_singlescale and wr_vecnames."""
    lines = [" frequency v(p) v(p)"]
    lines += [f" {fi:.10e} {zi.real:.10e} {zi.imag:.10e}" for fi, zi in zip(f, z)]
    Path(path).write_text("\n".join(lines) + "\n")


def test_blackman_equals_return_ratio():
    f = np.logspace(1, 8, 141)
    z, z_killed = port_impedances(f)
    assert np.allclose(blackman_return_ratio(z, z_killed), exact_t(f), rtol=1e-9)


def test_swapped_files_do_not_pass():
    # alive and killed swapped: T becomes 1/(1 + T) - 1, which starts near -1 (below 0 dB)
    f = np.logspace(1, 8, 141)
    z, z_killed = port_impedances(f)
    with pytest.raises(MeasureError, match="below 0 dB"):
        phase_margin(f, blackman_return_ratio(z_killed, z))


def test_refusals():
    with pytest.raises(MeasureError, match="length"):
        blackman_return_ratio([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError, match="NaN"):
        blackman_return_ratio([1.0, np.nan], [1.0, 1.0])
    with pytest.raises(MeasureError, match="zero"):
        blackman_return_ratio([1.0, 0.0], [1.0, 1.0])


def test_magnitude_at_a_frequency():
    f = np.logspace(1, 6, 101)
    t = 1e3 / (1 + 1j * f / 1e3)
    assert magnitude_db_at(f, t, 100.0) == pytest.approx(60.0 - 10 * math.log10(1.01), abs=1e-3)
    assert magnitude_db_at(f, t, 1e4) == pytest.approx(40.0 - 10 * math.log10(1.01), abs=0.05)
    with pytest.raises(MeasureError, match="outside"):
        magnitude_db_at(f, t, 1.0)


def test_read_blackman_refuses_other_grids(tmp_path):
    f = np.logspace(1, 6, 51)
    z, z_killed = port_impedances(f)
    write_wrdata(tmp_path / "alive.txt", f, z)
    write_wrdata(tmp_path / "killed.txt", f * 1.01, z_killed)
    with pytest.raises(MeasureError, match="different frequency"):
        read_blackman(tmp_path / "alive.txt", tmp_path / "killed.txt")
    with pytest.raises(MeasureError, match="no such file"):
        read_blackman(tmp_path / "alive.txt", tmp_path / "missing.txt")


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not on PATH")
def test_ngspice_deck(tmp_path):
    shutil.copy(CASES / "blackman_two_pole.sp", tmp_path)
    run = subprocess.run([NGSPICE, "-b", "blackman_two_pole.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    f, t = read_blackman(tmp_path / "z_alive.txt", tmp_path / "z_killed.txt")
    assert np.allclose(t, exact_t(f), rtol=1e-3)
    pm, fu = phase_margin(f, t)
    pm_exact, fu_exact = phase_margin(f, exact_t(f))
    assert 30.0 < pm_exact < 40.0
    assert pm == pytest.approx(pm_exact, abs=0.1)
    assert fu == pytest.approx(fu_exact, rel=1e-3)


def write_loop_files(folder, gains=None, skip=None):
    """The files of bench/loops.sp for every loop and input common mode, from the known loop times
    a gain."""
    f = np.logspace(1, 9, 161)
    z, z_killed = port_impedances(f)
    for loop in ("fap", "fan", "fip", "fin", "cop", "con", "ref"):
        for case in ("085", "090", "095"):
            if (loop, case) == skip:
                continue
            gain = (gains or {}).get((loop, case), 1.0)
            stem = folder / f"loops_{loop}_{case}"
            write_wrdata(stem.with_name(stem.name + "_alive.txt"), f,
                         z_killed / (1 + gain * exact_t(f)))
            write_wrdata(stem.with_name(stem.name + "_killed.txt"), f, z_killed)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "loops_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=60)


def printed(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


@pytest.mark.parametrize("worse", [("fin", "085"), ("ref", "095")])
def test_post_prints_each_loop_and_the_least(tmp_path, worse):
    # one loop at one common mode has 4 times the gain, so less margin: it must set the least
    write_loop_files(tmp_path, gains={worse: 4.0})
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    values = printed(run.stdout)
    f = np.logspace(1, 9, 161)
    pm_exact, fu_exact = phase_margin(f, exact_t(f))
    pm_high, _ = phase_margin(f, 4.0 * exact_t(f))
    loop, case = worse
    assert pm_high < pm_exact - 5
    assert values["pm_fap_090_deg"] == pytest.approx(pm_exact, abs=0.01)
    assert values["pm_fap_090_1_deg"] == pytest.approx(pm_exact, abs=0.01)
    assert values["fu_cop_085_khz"] == pytest.approx(fu_exact / 1e3, rel=1e-3)
    assert values[f"pm_{loop}_{case}_deg"] == pytest.approx(pm_high, abs=0.01)
    assert values[f"pm_{loop}_deg"] == pytest.approx(pm_high, abs=0.01)
    assert values["pm_min_deg"] == pytest.approx(pm_high, abs=0.01)
    assert values[f"gm_{loop}_{case}_db"] < values["gm_fap_090_db"]
    assert values["t100_con_090_db"] == pytest.approx(60.0 - 10 * math.log10(1.01), abs=0.01)


def test_post_fails_on_a_missing_file(tmp_path):
    write_loop_files(tmp_path, skip=("ref", "085"))
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "ref at 085:" in run.stderr
    assert "pm_min_deg" not in run.stdout


def test_post_fails_on_a_loop_below_0_db(tmp_path):
    write_loop_files(tmp_path, gains={("cop", "090"): 1e-5})
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "below 0 dB" in run.stderr


def test_post_refuses_a_phase_turned_past_180(tmp_path):
    # a pair of right-half-plane poles at 2 kHz lifts the phase by 360 deg before the crossing
    write_loop_files(tmp_path)
    f = np.logspace(1, 9, 161)
    s = 2j * math.pi * f
    w = 2 * math.pi * 2e3
    t = exact_t(f) * w**2 / (s**2 - 0.2 * w * s + w**2) * (1 + s / w) ** 2 / (1 + s / (20 * w)) ** 2
    _, z_killed = port_impedances(f)
    write_wrdata(tmp_path / "loops_fip_090_alive.txt", f, z_killed / (1 + t))
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "right-half-plane" in run.stderr


def test_post_reads_the_fine_case_apart(tmp_path):
    # fine code 5 at x1: the follower loops only, case f5, with 4 times the gain at fip
    write_loop_files(tmp_path)
    f = np.logspace(1, 9, 161)
    z, z_killed = port_impedances(f)
    for loop in ("fap", "fan", "fip", "fin"):
        gain = 4.0 if loop == "fip" else 1.0
        write_wrdata(tmp_path / f"loops_{loop}_f5_alive.txt", f, z_killed / (1 + gain * exact_t(f)))
        write_wrdata(tmp_path / f"loops_{loop}_f5_killed.txt", f, z_killed)
    (tmp_path / "loops_fine.txt").write_text("f5\n")
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    values = printed(run.stdout)
    pm_exact, _ = phase_margin(f, exact_t(f))
    pm_high, _ = phase_margin(f, 4.0 * exact_t(f))
    assert values["pm_fip_f5_deg"] == pytest.approx(pm_high, abs=0.01)
    assert values["pm_min_f5_deg"] == pytest.approx(pm_high, abs=0.01)
    assert values["pm_min_deg"] == pytest.approx(pm_exact, abs=0.01)


def test_post_refuses_a_missing_fine_case(tmp_path):
    write_loop_files(tmp_path)
    (tmp_path / "loops_fine.txt").write_text("f5\n")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "f5" in run.stderr
    assert "pm_min_f5_deg" not in run.stdout
