"""bench/stab_post.py on return ratios whose margins are known, and its right-half-plane guard."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def write_vectors(path, f, vectors):
    """Complex vectors in the layout of `wrdata` with wr_singlescale and wr_vecnames."""
    lines = [" frequency" + "".join(f" v{k} v{k}" for k in range(len(vectors)))]
    for i, fi in enumerate(f):
        lines.append(f" {fi:.10e}" + "".join(f" {v[i].real:.10e} {v[i].imag:.10e}" for v in vectors))
    Path(path).write_text("\n".join(lines) + "\n")


def one_pole_pair(f, dc, first, second):
    s = 2j * math.pi * f
    return dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def write_case(folder, t_cm, f_cm):
    """stab_dm.txt from a healthy differential loop (X = T/(1+T) carried by v1) and stab_cm.txt."""
    f = np.logspace(1, 8, 141)
    t_dm = one_pole_pair(f, 500.0, 100.0, 100e3)
    zero = np.zeros_like(f, dtype=complex)
    write_vectors(folder / "stab_dm.txt", f, [t_dm / (1 + t_dm), zero, zero, zero])
    write_vectors(folder / "stab_cm.txt", f_cm, [t_cm])


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "stab_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=60)


def test_healthy_loops_get_their_margins(tmp_path):
    f = np.logspace(-2, 8, 201)
    write_case(tmp_path, one_pole_pair(f, 7e5, 2.0, 150e3), f)
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    values = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(values["pm_cm_deg"]) == pytest.approx(90 - math.degrees(math.atan(
        float(values["fu_cm_khz"]) / 150.0)), abs=0.2)
    assert 0 < float(values["pm_dm_deg"]) < 90


def test_a_negative_return_ratio_at_dc_is_refused(tmp_path):
    # the held common-mode loop runs away: a real pole in the right half plane, T(0) < 0
    f = np.logspace(-2, 8, 201)
    s = 2j * math.pi * f
    write_case(tmp_path, -7e5 / ((1 - s / (2 * math.pi * 200.0)) * (1 + s / (2 * math.pi * 150e3))), f)
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "common-mode loop" in run.stderr and "right-half-plane" in run.stderr
    assert "pm_cm_deg" not in run.stdout


def test_a_phase_that_rises_past_90_is_refused(tmp_path):
    f = np.logspace(-2, 8, 201)
    s = 2j * math.pi * f
    write_case(tmp_path, 1e4 / ((1 - s / (2 * math.pi * 10.0)) ** 2 * (1 + s / (2 * math.pi * 1e6))), f)
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "right-half-plane" in run.stderr


def test_a_sweep_above_the_dominant_pole_is_refused(tmp_path):
    # from 10 Hz a loop with its pole at 2 Hz reads -79 deg: its sign at DC is unknown
    f = np.logspace(1, 8, 141)
    write_case(tmp_path, one_pole_pair(f, 7e5, 2.0, 150e3), f)
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "not at its DC value" in run.stderr


def test_fine_code_5_is_read_where_the_deck_ran_it(tmp_path):
    f = np.logspace(-2, 8, 201)
    write_case(tmp_path, one_pole_pair(f, 7e5, 2.0, 150e3), f)
    for name in ("stab_dm.txt", "stab_cm.txt"):
        (tmp_path / name.replace(".txt", "_f5.txt")).write_text((tmp_path / name).read_text())
    (tmp_path / "stab_fine.txt").write_text("5\n")
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    values = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert values["pm_dm_f5_deg"] == values["pm_dm_deg"]
    assert values["pm_cm_f5_deg"] == values["pm_cm_deg"]


def test_a_missing_fine_case_is_refused(tmp_path):
    f = np.logspace(-2, 8, 201)
    write_case(tmp_path, one_pole_pair(f, 7e5, 2.0, 150e3), f)
    (tmp_path / "stab_fine.txt").write_text("5\n")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "_f5" in run.stderr
