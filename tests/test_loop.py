"""Tian's return ratio on loops whose return ratio is known, and the phase margin.

The probe: Vinj a b (+ at a), Iinj 0 a (into a); v = v(a), i = current from a
through Vinj to b. The loop: node a loads the break point with Z_in to ground
and drives an amplifier whose output -A(s) v(a) reaches b through Z_out. Its
return ratio is T = A Z_in / (Z_in + Z_out).
"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from docent.errors import MeasureError
from docent import loop
from docent.loop import phase_margin, read_tian, tian_return_ratio

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NGSPICE = shutil.which("ngspice")

# The two-pole loop of the deck in tests/cases: A0/(1 + s/p1), Rout, Rin || Cin.
A0, F1 = 1000.0, 1e3
ROUT, RIN, CIN = 10e3, 10e3, 159.15494e-12


def two_pole(f):
    """A(s), Z_in, Z_out of the two-pole loop at f."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    a = A0 / (1 + s / (2 * math.pi * F1))
    zin = 1 / (1 / RIN + s * CIN)
    zout = ROUT + 0 * s
    return a, zin, zout


def exact_t(f):
    a, zin, zout = two_pole(f)
    return a * zin / (zin + zout)


def probe(a, zin, zout, vinj, iinj, a_is_load=True):
    """Node voltage v(a) and current i(Vinj) of one AC run, from the circuit equations.

    Unknowns: v_load (amplifier input), v_drive (end of Z_out), i (from a through Vinj to b).
    With a_is_load the probe's + end faces the load side; otherwise it faces the driver.
    """
    n = np.size(a)
    v_out, i_out = np.empty(n, complex), np.empty(n, complex)
    for k in range(n):
        m = np.zeros((3, 3), complex)
        rhs = np.zeros(3, complex)
        if a_is_load:
            # v_load - v_drive = Vinj; Iinj into load; i leaves load through Vinj into drive.
            m[0] = [1, -1, 0]
            rhs[0] = vinj
            m[1] = [1 / zin[k], 0, 1]                 # v_load/Zin + i = Iinj
            rhs[1] = iinj
            m[2] = [a[k], 1, -zout[k]]                # v_drive = -A v_load + Zout i
        else:
            # v_drive - v_load = Vinj; Iinj into drive; i leaves drive through Vinj into load.
            m[0] = [-1, 1, 0]
            rhs[0] = vinj
            m[1] = [1 / zin[k], 0, -1]                # v_load/Zin = i
            m[2] = [a[k], 1, zout[k]]                 # v_drive = -A v_load - Zout (i - Iinj)
            rhs[2] = zout[k] * iinj
        x = np.linalg.solve(m, rhs)
        v_out[k] = x[0] if a_is_load else x[1]
        i_out[k] = x[2]
    return v_out, i_out


@pytest.mark.parametrize("a_is_load", [True, False])
def test_tian_equals_return_ratio(a_is_load):
    f = np.logspace(1, 8, 141)
    a, zin, zout = two_pole(f)
    v1, i1 = probe(a, zin, zout, 1.0, 0.0, a_is_load)
    v2, i2 = probe(a, zin, zout, 0.0, 1.0, a_is_load)
    t = tian_return_ratio(v1, i1, v2, i2)
    assert np.allclose(t, exact_t(f), rtol=1e-9, atol=1e-12)


def test_tian_with_complex_impedances_on_both_sides():
    f = np.logspace(2, 7, 51)
    s = 2j * math.pi * f
    a = 300.0 / ((1 + s / 2e4) * (1 + s / 3e6))
    zin = 1 / (1 / 50e3 + s * 2e-12)
    zout = 5e3 + s * 1e-3                             # a source impedance with inductance
    v1, i1 = probe(a, zin, zout, 1.0, 0.0)
    v2, i2 = probe(a, zin, zout, 0.0, 1.0)
    assert np.allclose(tian_return_ratio(v1, i1, v2, i2), a * zin / (zin + zout), rtol=1e-9)


def differential_probe(ad, ac, zin, zx, zout, vp, vn, ip, inn):
    """Two probes in a symmetric differential loop: node x_p, x_n (inputs, Zin to ground each,
    Zx between them), outputs e_p,n = -Ad (x_p - x_n)/2 * (+1, -1) - Ac (x_p + x_n)/2,
    each through Zout to y_p, y_n; probes Vinj_p x_p y_p, Vinj_n x_n y_n, Iinj into x_p, x_n.
    Returns v(x_p), v(x_n), i(Vinj_p), i(Vinj_n)."""
    # unknowns: xp, xn, yp, yn, ip, in
    m = np.zeros((6, 6), complex)
    rhs = np.zeros(6, complex)
    m[0] = [1, 0, -1, 0, 0, 0]
    rhs[0] = vp
    m[1] = [0, 1, 0, -1, 0, 0]
    rhs[1] = vn
    m[2] = [1 / zin + 1 / zx, -1 / zx, 0, 0, 1, 0]
    rhs[2] = ip
    m[3] = [-1 / zx, 1 / zin + 1 / zx, 0, 0, 0, 1]
    rhs[3] = inn
    # y_p = e_p + Zout i_p, e_p = -(Ad/2)(xp - xn) - (Ac/2)(xp + xn)
    m[4] = [ad / 2 + ac / 2, -ad / 2 + ac / 2, 1, 0, -zout, 0]
    m[5] = [-ad / 2 + ac / 2, ad / 2 + ac / 2, 0, 1, 0, -zout]
    x = np.linalg.solve(m, rhs)
    return x[0], x[1], x[4], x[5]


def test_differential_and_common_mode_recipe():
    # The module text's recipe: half differences for DM, half sums for CM.
    ad, ac = 2000.0 / (1 + 0.5j), 40.0 / (1 + 2j)
    zin, zx, zout = 30e3 + 0j, 100e3 + 0j, 8e3 + 0j
    zdm = 1 / (1 / zin + 2 / zx)                     # Zx/2 to the DM virtual ground
    runs = {}
    for mode, sign in (("dm", -1.0), ("cm", 1.0)):
        xp, xn, ip_, in_ = differential_probe(ad, ac, zin, zx, zout, 1.0, sign, 0.0, 0.0)
        v1, i1 = (xp + sign * xn) / 2, (ip_ + sign * in_) / 2
        xp, xn, ip_, in_ = differential_probe(ad, ac, zin, zx, zout, 0.0, 0.0, 1.0, sign)
        v2, i2 = (xp + sign * xn) / 2, (ip_ + sign * in_) / 2
        runs[mode] = complex(tian_return_ratio(v1, i1, v2, i2))
    assert runs["dm"] == pytest.approx(ad * zdm / (zdm + zout), rel=1e-9)
    assert runs["cm"] == pytest.approx(ac * zin / (zin + zout), rel=1e-9)


def exact_crossing():
    """Unity crossing of exact_t by bisection in log f, and its phase margin."""
    lo, hi = 1e4, 1e7
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(exact_t(mid)) >= 1:
            lo = mid
        else:
            hi = mid
    f = math.sqrt(lo * hi)
    return 180.0 + math.degrees(np.angle(exact_t(f))), f


def test_phase_margin_of_the_two_pole_loop():
    pm_exact, f_exact = exact_crossing()
    assert 30.0 < pm_exact < 40.0                     # the loop is as the deck describes it
    f = np.logspace(1, 8, 7 * 20 + 1)                 # 20 points a decade
    pm, fu = phase_margin(f, exact_t(f))
    assert pm == pytest.approx(pm_exact, abs=0.1)
    assert fu == pytest.approx(f_exact, rel=2e-3)


def test_phase_margin_of_one_pole_is_90():
    f = np.logspace(0, 6, 121)
    t = 1e3 / (1 + 1j * f / 10.0)
    pm, fu = phase_margin(f, t)
    assert pm == pytest.approx(90.06, abs=0.05)      # 90 + atan(10/10^4)
    assert fu == pytest.approx(1e4, rel=2e-3)


def test_phase_margin_refusals():
    f = np.logspace(1, 4, 31)
    with pytest.raises(MeasureError, match="never falls below 1"):
        phase_margin(f, 500.0 / (1 + 1j * f / 1e3))
    with pytest.raises(MeasureError, match="starts below 0 dB"):
        phase_margin(f, 0.5 / (1 + 1j * f / 1e3))
    t = 1e4 / (1 + 1j * f / 10.0)
    bad = t.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        phase_margin(f, bad)
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(f[::-1], t)
    with pytest.raises(MeasureError, match="negative-feedback"):
        phase_margin(f, -t)
    with pytest.raises(MeasureError, match="equal length"):
        phase_margin(f[:-1], t)


def test_tian_refuses_nan():
    with pytest.raises(MeasureError, match="NaN"):
        tian_return_ratio([1.0, np.nan], [0.0, 0.0], [1.0, 1.0], [0.0, 0.0])


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not on PATH")
def test_ngspice_deck_and_pm_entry_point(tmp_path):
    shutil.copy(CASES / "tian_two_pole.sp", tmp_path)
    run = subprocess.run([NGSPICE, "-b", "tian_two_pole.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    f, t = read_tian(tmp_path / "tian.txt")
    assert np.allclose(t, exact_t(f), rtol=1e-5, atol=1e-9)

    pm_exact, f_exact = exact_crossing()
    cli = subprocess.run([sys.executable, "-m", "docent.pm", str(tmp_path / "tian.txt")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert cli.returncode == 0, cli.stderr
    lines = dict(line.split(" = ") for line in cli.stdout.splitlines())
    assert float(lines["pm_deg"]) == pytest.approx(pm_exact, abs=0.1)
    assert float(lines["f_unity_khz"]) * 1e3 == pytest.approx(f_exact, rel=2e-3)


def test_magnitude_at_a_one_pole_loop():
    f = np.logspace(1, 7, 121)
    t = 1000.0 / (1 + 1j * f / 1e3)
    assert loop.magnitude_at(f, t, 100.0) == pytest.approx(20 * np.log10(1000 / np.sqrt(1.01)), abs=1e-3)
    # between grid points, a factor of 2 in the gain is 6 dB, never lost
    assert loop.magnitude_at(f, 2 * t, 123.0) - loop.magnitude_at(f, t, 123.0) == pytest.approx(6.0206, abs=1e-3)


def test_magnitude_at_refuses_outside_the_band_and_nan():
    f = np.logspace(2, 4, 11)
    t = np.ones(11, dtype=complex) * 10
    with pytest.raises(MeasureError):
        loop.magnitude_at(f, t, 50.0)
    t[0] = np.nan
    with pytest.raises(MeasureError):
        loop.magnitude_at(f, t, 100.0)


def resonant(f):
    """A one-pole loop with a lightly damped resonance at 1 MHz that lifts |T| back above 1."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    w0 = 2 * math.pi * 1e6
    return 2e4 / (1 + s / (2 * math.pi * 10.0)) * w0 ** 2 / (s ** 2 + 0.04 * w0 * s + w0 ** 2)


def test_every_unity_crossing_of_a_loop_that_crosses_twice():
    f = np.logspace(0, 8, 8 * 200 + 1)
    t = resonant(f)
    crossings = loop.unity_crossings(f, t)
    assert len(crossings) == 3                       # down, up into the peak, down out of it
    (pm1, f1), (pm2, f2), (pm3, f3) = crossings
    assert f1 == pytest.approx(2.08e5, rel=0.02)      # 2e4 * 10 Hz / f times 1.04 of the resonance
    assert f1 < f2 < 1e6 < f3
    for pm, fu in crossings:
        wrapped = 180.0 + math.degrees(np.angle(resonant(fu)))
        assert (pm - wrapped + 180.0) % 360.0 - 180.0 == pytest.approx(0.0, abs=0.5)
    assert pm3 < 0 < pm1                             # past -180 deg on the way out of the peak
    assert phase_margin(f, t)[1] == pytest.approx(f1, rel=1e-9)   # the first only
    assert min(crossings)[0] == pytest.approx(pm3)


def test_unity_crossings_refuses_a_loop_that_never_crosses():
    f = np.logspace(1, 4, 31)
    with pytest.raises(MeasureError, match="never passes through 1"):
        loop.unity_crossings(f, 500.0 / (1 + 1j * f / 1e3))


def three_pole(f):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 1e4 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 3e6))
                  * (1 + s / (2 * math.pi * 3e7)))


def test_gain_margin_of_a_three_pole_loop():
    # arg T = -180 deg where the three pole angles add to 180 deg, found by bisection
    lo, hi = 1e6, 1e8
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        angle = sum(math.degrees(math.atan(mid / p)) for p in (1e3, 3e6, 3e7))
        lo, hi = (mid, hi) if angle < 180.0 else (lo, mid)
    gm_exact = -20 * math.log10(abs(three_pole(lo)))
    f = np.logspace(1, 9, 161)
    gm, f180 = loop.gain_margin(f, three_pole(f))
    assert 9.0 < gm_exact < 12.0
    assert gm == pytest.approx(gm_exact, abs=0.05)
    assert f180 == pytest.approx(lo, rel=0.01)


def test_gain_margin_of_a_phase_that_never_reaches_180_is_its_bound_at_the_top():
    f = np.logspace(0, 6, 121)
    gm, top = loop.gain_margin(f, 1e3 / (1 + 1j * f / 10.0))
    assert top == f[-1]
    assert gm == pytest.approx(40.0, abs=0.01)        # |T| = 1e-2 at 1 MHz
