"""Return ratio by Tian's method, and phase margin.

Reference: M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for
small-signal stability", IEEE Circuits and Devices Magazine, vol. 17, no. 1,
2001.

The probe at the break point (a wire that all of the loop's feedback flows
through), in SPICE:

        Vinj  a  b  dc 0  ac {1 in run 1, 0 in run 2}     series voltage injection
        Iinj  0  a  dc 0  ac {0 in run 1, 1 in run 2}     shunt current injection, into a

Node a is the + terminal of Vinj; the current source pushes its current into
a. Either end of the wire may be a: the result does not depend on which side
of the break faces the driver. Two AC runs give, at every frequency,

        v1 = v(a), i1 = i(Vinj)   in run 1 (Vinj = 1, Iinj = 0)
        v2 = v(a), i2 = i(Vinj)   in run 2 (Vinj = 0, Iinj = 1)

where i(Vinj) is ngspice's branch current: it flows from a through Vinj to b.
Then

        X = 2 (i1 v2 - v1 i2) + v1 + i2
        T = -1 / (1 - 1/X) = X / (1 - X)

T is the return ratio with the sign of a negative-feedback loop: at low
frequency a stable negative-feedback loop has T positive and large, and the
phase margin is 180 deg + arg T at |T| = 1. For a loop that is unilateral
around the break point, T is exactly A Z_in / (Z_in + Z_out) (the tests hold
it to that on a loop with a finite-impedance break point). Where part of the
feedback bypasses the break point (a capacitor across it, say), T is no longer
the return ratio of one device: choose a break point that all of the loop's
feedback flows through.

A fully differential loop: put one probe in each half (a_p, b_p and a_n,
b_n). Differential mode: drive Vinj_p = +1, Vinj_n = -1 (run 1) and
Iinj_p = +1, Iinj_n = -1 (run 2) and pass v = (v(a_p) - v(a_n))/2,
i = (i(Vinj_p) - i(Vinj_n))/2. Common mode: drive both with +1 and pass the
half sums. For a symmetric circuit these are exactly the half circuits'
quantities (tested on a symmetric network with a resistor between the halves).
"""

import math

import numpy as np

from .errors import MeasureError
from .ngspice_io import read_wrdata


def tian_return_ratio(v1, i1, v2, i2):
    """T(f) = X / (1 - X), X = 2 (i1 v2 - v1 i2) + v1 + i2 (see the module text).

    Arguments are complex arrays (or scalars) of the probe's node voltage and
    branch current in the voltage-injection run (v1, i1) and the
    current-injection run (v2, i2). Raises MeasureError on NaN or infinity,
    or where X = 1 (T infinite).
    """
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    for name, x in (("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2)):
        if not np.all(np.isfinite(x)):
            raise MeasureError(f"Tian probe quantity {name} holds NaN or infinity")
    x = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(x == 1.0):
        raise MeasureError("Tian probe: X = 1, the return ratio is infinite there")
    return x / (1.0 - x)


def phase_margin(f, t):
    """Phase margin of a return ratio T(f): (pm_deg, f_unity_hz).

    The unity crossing is the first place where |T| falls through 1: between
    the first pair of points with |T[k]| >= 1 > |T[k+1]|, found by linear
    interpolation of log|T| against log f; the phase there is the unwrapped
    phase interpolated the same way. pm_deg = 180 + arg T (deg), with arg T
    unwrapped from the lowest frequency, where it must lie within +-90 deg
    (a negative-feedback loop, T > 0 at low frequency).

    Raises MeasureError if f is not strictly increasing and positive, if f or
    T holds NaN or infinity, if |T| starts below 1, if |T| never falls below
    1 in the band, or if arg T at the lowest frequency is beyond +-90 deg (a
    positive-feedback loop, or the probe's sign turned).
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape:
        raise MeasureError(f"f and T must be 1-D of equal length (got {f.shape}, {t.shape})")
    if f.size < 2:
        raise MeasureError("fewer than 2 frequency points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise MeasureError("f or T holds NaN or infinity")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    mag = np.abs(t)
    if mag[0] < 1.0:
        raise MeasureError(f"|T| = {mag[0]:.4g} at the lowest frequency {f[0]:g} Hz: "
                           "the loop gain starts below 0 dB")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"arg T = {phase[0]:.1f} deg at {f[0]:g} Hz: not a negative-feedback "
                           "return ratio (check the probe's orientation)")
    below = np.nonzero(mag < 1.0)[0]
    if below.size == 0:
        raise MeasureError(f"|T| never falls below 1 between {f[0]:g} and {f[-1]:g} Hz "
                           f"(|T| = {mag[-1]:.4g} at the top): no unity crossing in the band")
    k = int(below[0]) - 1                  # |T[k]| >= 1 > |T[k+1]|
    lf0, lf1 = math.log10(f[k]), math.log10(f[k + 1])
    lm0, lm1 = math.log10(mag[k]), math.log10(mag[k + 1])
    frac = lm0 / (lm0 - lm1)               # where log|T| = 0
    lf = lf0 + frac * (lf1 - lf0)
    ph = phase[k] + frac * (phase[k + 1] - phase[k])
    return 180.0 + ph, 10.0 ** lf


def guarded_phase_margin(f, t, dc_within_deg=30.0):
    """phase_margin of a return ratio read from its DC end, refusing right-half-plane poles.

    A margin means something only for a loop whose return ratio has no right-half-plane pole,
    that is, whose circuit with the loop held is stable. Three signs of such a pole are refused
    with MeasureError, each with its reason:
    - T is negative at the lowest frequency (arg T within dc_within_deg of 180 deg): the loop
      is positive feedback at DC, so either the held circuit or the closed loop runs away;
    - arg T rises above +90 deg before the unity crossing (a real pole in the right half plane
      leads the phase by up to 90 deg);
    - arg T turns past 180 deg before the crossing (a pair of them), which reads as a margin
      outside -180 .. 180 deg.
    The lowest frequency must show T at its DC value: an arg T there that is neither within
    dc_within_deg of 0 nor of 180 deg means that the sweep starts above the dominant pole, where
    the sign of T cannot be read, and it is refused as well.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 2:
        raise MeasureError(f"f and T must be 1-D of equal length (got {f.shape}, {t.shape})")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise MeasureError("f or T holds NaN or infinity")
    start = math.degrees(np.angle(t[0]))
    if abs(start) > 180.0 - dc_within_deg:
        raise MeasureError(f"T = {t[0].real:.4g}{t[0].imag:+.4g}j is negative at {f[0]:g} Hz "
                           f"(arg {start:.1f} deg): positive feedback at DC, a right-half-plane "
                           "pole, so no margin is read")
    if abs(start) > dc_within_deg:
        raise MeasureError(f"arg T = {start:.1f} deg at {f[0]:g} Hz, the lowest frequency: T is "
                           "not at its DC value there, so its sign cannot be read (start the "
                           "sweep lower)")
    pm, fu = phase_margin(f, t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    before = phase[f < fu]
    if before.size and before.max() > 90.0:
        k = int(np.argmax(before))
        raise MeasureError(f"arg T rises to {before[k]:.1f} deg at {f[k]:.4g} Hz, below the "
                           f"crossing at {fu / 1e3:.4g} kHz: a right-half-plane pole, so no "
                           "margin is read")
    if not -180.0 <= pm <= 180.0:
        raise MeasureError(f"the phase of T turns past 180 deg before the crossing at "
                           f"{fu / 1e3:.4g} kHz (reads {pm:.1f} deg): right-half-plane poles")
    return pm, fu


def unity_crossings(f, t):
    """Every place where |T| passes through 1, in either direction: [(pm_deg, f_hz)], lowest first.

    Each is interpolated as phase_margin interpolates the first, and pm_deg = 180 + arg T with
    arg T unwrapped from the lowest frequency. A loop that crosses unity more than once (a
    resonance that lifts |T| back above 1, say) is only as safe as its worst crossing.
    Raises MeasureError on NaN or infinity, or if |T| never passes through 1 in the band.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 2:
        raise MeasureError(f"f and T must be 1-D of equal length (got {f.shape}, {t.shape})")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))) or np.any(t == 0):
        raise MeasureError("f or T holds NaN, infinity or a zero")
    above = np.abs(t) >= 1.0
    phase = np.degrees(np.unwrap(np.angle(t)))
    log_f, log_m = np.log10(f), np.log10(np.abs(t))
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        frac = log_m[k] / (log_m[k] - log_m[k + 1])
        found.append((180.0 + phase[k] + frac * (phase[k + 1] - phase[k]),
                      10.0 ** (log_f[k] + frac * (log_f[k + 1] - log_f[k]))))
    if not found:
        raise MeasureError(f"|T| never passes through 1 between {f[0]:g} and {f[-1]:g} Hz")
    return found


def gain_margin(f, t):
    """Gain margin of a return ratio: (gm_db, f_hz) where arg T first reaches -180 deg above the
    highest unity crossing, gm_db = -20 log10 |T| there.

    arg T is unwrapped from the lowest frequency; the frequency is interpolated in log f and
    |T| in log |T|. Where arg T does not reach -180 deg in the band above that crossing, the
    margin is -20 log10 |T| at the top of the band, a lower bound, with that frequency.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    top = unity_crossings(f, t)[-1][1]
    phase = np.degrees(np.unwrap(np.angle(t)))
    log_f, log_m = np.log10(f), np.log10(np.abs(t))
    for k in range(f.size - 1):
        if f[k + 1] <= top or not phase[k] > -180.0 >= phase[k + 1]:
            continue
        frac = (phase[k] + 180.0) / (phase[k] - phase[k + 1])
        return (-20.0 * (log_m[k] + frac * (log_m[k + 1] - log_m[k])),
                10.0 ** (log_f[k] + frac * (log_f[k + 1] - log_f[k])))
    return -20.0 * log_m[-1], f[-1]


def magnitude_at(f, t, at_hz):
    """20 log10 |T| at the frequency at_hz, interpolated linearly in log|T| against log f.

    Raises MeasureError if at_hz lies outside the swept band, or on NaN, infinity or a zero
    magnitude at the two points around it.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 1:
        raise MeasureError(f"f and T must be 1-D of equal length (got {f.shape}, {t.shape})")
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(f)):
        raise MeasureError("frequencies must be finite and strictly increasing")
    if not f[0] <= at_hz <= f[-1]:
        raise MeasureError(f"{at_hz:g} Hz lies outside the band {f[0]:g} .. {f[-1]:g} Hz")
    k = min(int(np.searchsorted(f, at_hz, side="right")) - 1, f.size - 2) if f.size > 1 else 0
    ends = np.abs(t[k:k + 2])
    if not np.all(np.isfinite(ends)) or np.any(ends <= 0):
        raise MeasureError(f"|T| near {at_hz:g} Hz is not a finite positive number")
    if f.size == 1 or f[k] == at_hz:
        return 20.0 * math.log10(ends[0])
    frac = (math.log10(at_hz) - math.log10(f[k])) / (math.log10(f[k + 1]) - math.log10(f[k]))
    return 20.0 * (math.log10(ends[0]) + frac * (math.log10(ends[1]) - math.log10(ends[0])))


def read_tian(path):
    """Frequency and T(f) from a wrdata file of the four Tian quantities.

    Layout: `wrdata FILE v1 i1 v2 i2` after two AC runs (the vectors as the
    module text defines them, the run-1 ones copied with `let v1 = ac1.v(a)`
    and so on); complex, with or without wr_singlescale and wr_vecnames.
    Returns (f, T).
    """
    data = read_wrdata(path, nvec=4, complex_values=True)
    return data.scale, tian_return_ratio(*data.vectors)
