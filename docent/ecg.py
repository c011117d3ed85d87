"""Synthetic ECG at the amplifier's input, for the long record on the model (make ecg).

Each beat is a sum of Gaussian waves (P, Q, R, S, T) placed about the R peak, in the manner of
McSharry et al., "A dynamical model for generating synthetic electrocardiogram signals" (IEEE
Trans. Biomed. Eng., 2003), without its dynamical system. The RR interval varies by a seeded
random walk, and a baseline wander at 0.3 Hz and a 50 Hz pick-up are added. Amplitudes are
those after a preamplifier of gain 10, so the R wave is 10 mV at the input and 320 mV of Vod at
x32.
"""

import math

import numpy as np

# wave: (offset from R in s, amplitude in V at the input, width in s)
WAVES = {
    "P": (-0.20, 1.5e-3, 0.025),
    "Q": (-0.035, -1.0e-3, 0.010),
    "R": (0.0, 10.0e-3, 0.011),
    "S": (0.035, -2.5e-3, 0.011),
    "T": (0.30, 3.0e-3, 0.045),
}


def beats(duration_s, rate_bpm=72.0, spread=0.03, seed=1):
    """R-peak times over the record; RR varies by a bounded random walk of the given spread."""
    rng = np.random.default_rng(seed)
    mean = 60.0 / rate_bpm
    times, t, walk = [], 0.5, 0.0
    while t < duration_s:
        times.append(t)
        walk = float(np.clip(walk + rng.normal(0, spread / 3), -spread, spread))
        t += mean * (1 + walk)
    return np.array(times)


def record(duration_s=64.0, rate_hz=1000.0, seed=1, wander_v=2e-3, mains_v=0.2e-3):
    """Time and differential input voltage of the synthetic ECG."""
    if duration_s < 60:
        raise ValueError("the ECG record must be at least 60 s long")
    t = np.arange(int(round(duration_s * rate_hz)) + 1) / rate_hz
    v = np.zeros_like(t)
    for peak in beats(duration_s, seed=seed):
        for offset, amplitude, width in WAVES.values():
            centre = peak + offset
            near = np.abs(t - centre) < 6 * width
            v[near] += amplitude * np.exp(-0.5 * ((t[near] - centre) / width) ** 2)
    v += wander_v * np.sin(2 * math.pi * 0.3 * t)
    v += mains_v * np.sin(2 * math.pi * 50.0 * t)
    return t, v


def pwl(name, node, t, v, offset=0.9, sign=1.0):
    """An ngspice PWL source for one input: offset + sign * v / 2."""
    lines = [f"{name} {node} 0 pwl("]
    pairs = [f"{x:.6g} {offset + sign * y / 2:.9g}" for x, y in zip(t, v)]
    for k in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"
