"""Return ratio by Blackman's impedance formula.

Reference: R. B. Blackman, "Effect of feedback on impedance", Bell System
Technical Journal, vol. 22, 1943.

At a port N of a circuit, Z = Z0 (1 + T_sc) / (1 + T_oc), where Z0 is the
impedance with the reference source killed and T_sc, T_oc are its return
ratios with N shorted and open. When shorting N breaks every loop through the
reference (T_sc = 0), the return ratio of the circuit as it stands is

        T = Z0 / Z - 1

The bench measures Z with a 1 A AC current into N twice: with the loop alive,
and with the reference's controlling node held by a large capacitor, which
kills the loop and leaves the operating point as it was.
"""

import numpy as np

from .errors import MeasureError
from .ngspice_io import read_wrdata


def blackman_return_ratio(z_alive, z_killed):
    """T = z_killed / z_alive - 1 from two complex impedance arrays of one grid.

    Raises MeasureError on unequal shapes, NaN or infinity, or a zero
    impedance (the port is shorted: no return ratio can be read there).
    """
    z_alive = np.asarray(z_alive, dtype=complex)
    z_killed = np.asarray(z_killed, dtype=complex)
    if z_alive.shape != z_killed.shape:
        raise MeasureError(f"alive and killed impedances differ in length "
                           f"({z_alive.shape} against {z_killed.shape})")
    for name, z in (("alive", z_alive), ("killed", z_killed)):
        if not np.all(np.isfinite(z)):
            raise MeasureError(f"the {name} impedance holds NaN or infinity")
        if np.any(z == 0):
            raise MeasureError(f"the {name} impedance is zero at some frequency")
    return z_killed / z_alive - 1.0


def read_blackman(alive_path, killed_path):
    """Frequency and T(f) from the two wrdata files of one port (one complex vector each).

    The frequency columns of both files must agree.
    """
    alive = read_wrdata(alive_path, nvec=1, complex_values=True)
    killed = read_wrdata(killed_path, nvec=1, complex_values=True)
    if alive.scale.shape != killed.scale.shape or not np.allclose(
            alive.scale, killed.scale, rtol=1e-9, atol=0.0):
        raise MeasureError(f"{alive_path} and {killed_path} have different frequency points")
    return alive.scale, blackman_return_ratio(alive.vectors[0], killed.vectors[0])


def magnitude_db_at(f, t, f0):
    """20 log10 |T| at f0, interpolated in log f; f0 must lie inside the grid."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 2:
        raise MeasureError("f and T must be 1-D arrays of equal length, at least 2 points")
    if np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{f0:g} Hz lies outside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    mag = np.abs(t)
    if np.any(mag == 0) or not np.all(np.isfinite(mag)):
        raise MeasureError("|T| is zero, NaN or infinite")
    return float(np.interp(np.log10(f0), np.log10(f), 20.0 * np.log10(mag)))
