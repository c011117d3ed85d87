"""Parameters of the Verilog-A model (model/docent_gain.va) from the block benches of one corner.

Each function takes what a block bench measured and returns model parameters in SI units, or
raises MeasureError when the input is missing, garbled or physically impossible.

    resistors(figures)          rarray: runit, first, ron0, rf, cvg
    follower_resistance(...)    core, common-mode impedance at the virtual grounds: rx
    transresistance(f, t, beta) core, Tian return ratio: zt, fp1, fp2
    loaded_transresistance(...) core at two Rf loads: zt, fp1, fp2, ro_dc, ro
    trim(codes, dif, it, vcm)   cdn6, I(A) - I(B) at every code: rt, tw0..tw5, twt
    cubic(thd_db, ...)          thd: c3
"""

import math

import numpy as np

from .errors import MeasureError

SOURCE_OHM = 200.0
CODES = range(6)


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: '{value}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise MeasureError(f"{name} = {value:g} must be positive")
    return value


def resistors(figures, source_ohm=SOURCE_OHM):
    """Resistor network from the rarray figures.

    figures holds gain_ratio_c<c> and ron_r1_pct_c<c> for every code, ron_rf_pct, cvg_ff_c5
    and rf_path_ohm (Rf with its replica gate, from the same run). R1's string at code c is
    (2^(5-c) - 1 + first) runit, fitted over the six codes; the tap gate of code c is ron0 / 2^c.
    """
    need = ["rf_path_ohm", "ron_rf_pct", "cvg_ff_c5"]
    need += [f"gain_ratio_c{c}" for c in CODES] + [f"ron_r1_pct_c{c}" for c in CODES]
    missing = [name for name in need if name not in figures]
    if missing:
        raise MeasureError(f"rarray figures missing: {', '.join(missing)}")

    rf_path = _positive("rf_path_ohm", figures["rf_path_ohm"])
    ron_rf = _finite("ron_rf_pct", figures["ron_rf_pct"]) / 100
    if not 0 <= ron_rf < 0.1:
        raise MeasureError(f"ron_rf_pct = {100 * ron_rf:g}: the replica gate cannot be that large")
    rf = rf_path / (1 + ron_rf)
    ron0 = rf_path - rf

    strings, units = [], []
    for c in CODES:
        ratio = _positive(f"gain_ratio_c{c}", figures[f"gain_ratio_c{c}"])
        ron_r1 = _finite(f"ron_r1_pct_c{c}", figures[f"ron_r1_pct_c{c}"]) / 100
        path = rf_path / ratio
        ron = path * ron_r1 / (1 + ron_r1)
        strings.append(path - source_ohm - ron)
        units.append(2 ** (5 - c) - 1)
    matrix = np.column_stack([units, np.ones(len(units))])
    (runit, head), *_ = np.linalg.lstsq(matrix, np.array(strings), rcond=None)
    if runit <= 0 or head <= 0:
        raise MeasureError(f"rarray: no resistor unit fits the six codes (unit {runit:g}, first {head:g})")
    cvg = _finite("cvg_ff_c5", figures["cvg_ff_c5"]) * 1e-15
    if cvg < 0:
        raise MeasureError(f"cvg_ff_c5 = {cvg:g} F is negative")
    return {"runit": float(runit), "first": float(head / runit), "ron0": ron0, "rf": rf, "cvg": cvg}


def follower_resistance(z_cm, r1_ohm, rf_ohm):
    """rx from the common-mode impedance at a virtual ground, z_cm = rx || r1 || rf.

    The common-mode current is not fed back (the CMFB acts at the output nodes), so the
    follower's own input resistance is all that holds the virtual ground there.
    """
    z_cm = _positive("common-mode impedance", z_cm)
    conductance = 1 / z_cm - 1 / _positive("r1", r1_ohm) - 1 / _positive("rf", rf_ohm)
    if conductance <= 0:
        raise MeasureError(f"common-mode impedance {z_cm:g} ohm is not below r1 || rf: no rx fits")
    return 1 / conductance


def feedback_factor(r1_ohm, rf_ohm, rx_ohm):
    """Differential return ratio over transresistance, T = zt * beta, for one side's network."""
    parallel = r1_ohm * rx_ohm / (r1_ohm + rx_ohm)
    return parallel / (rx_ohm * (rf_ohm + parallel))


def _gauss_newton(residual, x, steps):
    """least squares in log parameters, by forward-difference Jacobians, steps of at most e"""
    for _ in range(steps):
        r = residual(x)
        jac = np.empty((r.size, x.size))
        for k in range(x.size):
            step = np.zeros(x.size)
            step[k] = 1e-6
            jac[:, k] = (residual(x + step) - r) / 1e-6
        delta, *_ = np.linalg.lstsq(jac, -r, rcond=None)
        x = x + np.clip(delta, -1, 1)
        if np.max(np.abs(delta)) < 1e-9:
            break
    return x


def two_pole(f, zt, fp1, fp2, load=1.0):
    """zt and fp1 hold at the reference load; at another, load = load_factor(...) scales the
    DC transresistance up and the dominant pole down, so their product stays."""
    s = 1j * np.asarray(f, dtype=float)
    return zt * load / ((1 + s * load / fp1) * (1 + s / fp2))


def load_factor(rload, rload_ref, ro_dc):
    """DC transresistance at the load rload over that at rload_ref, for an output stage of
    resistance ro_dc that the feedback network loads."""
    return (rload / (rload + ro_dc)) / (rload_ref / (rload_ref + ro_dc))


def transresistance(f, t, beta, f_low=10.0, f_high=None):
    """zt, fp1, fp2 of zt / ((1 + jf/fp1) (1 + jf/fp2)) fitted to T(f) / beta.

    The fit runs on log(T / beta) (magnitude and phase alike) from f_low up to the unity
    crossing of T (or f_high), by Gauss-Newton on the logarithms of the three parameters.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 8:
        raise MeasureError("return ratio: need at least 8 points of f and T")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise MeasureError("return ratio holds NaN or infinity")
    beta = _positive("feedback factor", beta)
    if abs(t[0]) < 1:
        raise MeasureError(f"|T| = {abs(t[0]):.3g} at {f[0]:g} Hz: the loop gain starts below 0 dB")
    if f_high is None:
        below = np.nonzero(np.abs(t) < 1)[0]
        if below.size == 0:
            raise MeasureError("|T| never falls below 1: no unity crossing to bound the fit")
        f_high = f[below[0]]
    keep = (f >= f_low) & (f <= f_high)
    if keep.sum() < 6:
        raise MeasureError(f"fewer than 6 points between {f_low:g} and {f_high:g} Hz")
    f, target = f[keep], np.log(t[keep] / beta)

    # start: the low-frequency plateau, the -3 dB point and the unity crossing
    magnitude = np.abs(t[keep])
    drop = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    fp1 = f[drop[0]] if drop.size else f[-1]
    x = np.log([magnitude[0] / beta, fp1, 10 * f[-1]])

    def residual(p):
        model = np.log(two_pole(f, *np.exp(p)))
        diff = model - target
        return np.concatenate([diff.real, diff.imag])

    x = _gauss_newton(residual, x, 60)
    zt, fp1, fp2 = (float(v) for v in np.exp(x))
    if fp2 < fp1:
        fp1, fp2 = fp2, fp1
    error_db = float(np.max(np.abs(residual(x)[: f.size]))) * 20 / math.log(10)
    return {"zt": zt, "fp1": fp1, "fp2": fp2}, error_db


def loaded_transresistance(f, curves, f_low=10.0):
    """zt, fp1, fp2, ro_dc and ro fitted to the return ratios at two or more loads.

    curves holds (T, beta, rload) for each load: the return ratio, the feedback factor and the
    resistance that the network puts on each output; the first is the reference load. T / beta
    is fitted to two_pole(f, zt, fp1, fp2, g) rload / (rload + ro) with
    g = load_factor(rload, rload_first, ro_dc), in magnitude and phase from f_low up to each
    curve's unity crossing. ro_dc is the output stage's resistance at DC, which moves the DC
    transresistance and the dominant pole with the load; ro is the resistance that the outputs
    keep at every frequency, so zt is the transresistance with the outputs open.
    """
    f = np.asarray(f, dtype=float)
    if len(curves) < 2:
        raise MeasureError("the output resistance needs return ratios at two loads at least")
    first, _ = transresistance(f, curves[0][0], curves[0][1], f_low)
    rload_ref = _positive("load resistance", curves[0][2])
    bands = []
    for t, beta, rload in curves:
        t = np.asarray(t, dtype=complex)
        if t.shape != f.shape or not np.all(np.isfinite(t)):
            raise MeasureError("return ratio at a load: wrong length, NaN or infinity")
        below = np.nonzero(np.abs(t) < 1)[0]
        if below.size == 0 or abs(t[0]) < 1:
            raise MeasureError("return ratio at a load has no unity crossing above its start")
        keep = (f >= f_low) & (f <= f[below[0]])
        bands.append((f[keep], np.log(t[keep] / _positive("feedback factor", beta)),
                      _positive("load resistance", rload)))

    def residual(p):
        zt, fp1, fp2, ro_dc, ro = np.exp(p)
        out = []
        for band, target, rload in bands:
            model = two_pole(band, zt, fp1, fp2, load_factor(rload, rload_ref, ro_dc)) * rload / (rload + ro)
            diff = np.log(model) - target
            out += [diff.real, diff.imag]
        return np.concatenate(out)

    x = np.log([first["zt"], first["fp1"], first["fp2"], rload_ref, rload_ref / 20])
    x = _gauss_newton(residual, x, 100)
    zt, fp1, fp2, ro_dc, ro = (float(v) for v in np.exp(x))
    if fp2 < fp1:
        raise MeasureError(f"loaded fit: second pole {fp2:g} Hz fell below the first {fp1:g} Hz")
    r = residual(x)
    error_db, start = 0.0, 0
    for band, _, _ in bands:
        error_db = max(error_db, float(np.max(np.abs(r[start:start + band.size]))) * 20 / math.log(10))
        start += 2 * band.size
    return {"zt": zt, "fp1": fp1, "fp2": fp2, "ro_dc": ro_dc, "ro": ro}, error_db


def trim(codes, dif, it, vcm=0.9):
    """rt, tw0..tw5, twt from I(A) - I(B) at every trim code and the total current it.

    The model's difference current is it / 64 (sum_k (2 b_k - 1) 2^k tw_k - twt) with
    it = vcm / (2 rt); the seven weights come from a least-squares fit over the 64 codes.
    """
    codes = np.asarray(codes, dtype=int)
    dif = np.asarray(dif, dtype=float)
    if sorted(codes.tolist()) != list(range(64)) or dif.shape != codes.shape:
        raise MeasureError(f"trim: need I(A) - I(B) at each of the 64 codes once (got {codes.size})")
    if not np.all(np.isfinite(dif)):
        raise MeasureError("trim: I(A) - I(B) holds NaN or infinity")
    it = _positive("trim current it", it)
    bits = (codes[:, None] >> np.arange(6)) & 1
    matrix = np.column_stack([(2 * bits - 1) * 2.0 ** np.arange(6), -np.ones(codes.size)]) * it / 64
    weights, *_ = np.linalg.lstsq(matrix, dif, rcond=None)
    if np.any(weights[:6] <= 0.5) or np.any(weights[:6] >= 1.5):
        raise MeasureError(f"trim: bit weights {np.round(weights[:6], 3).tolist()} are not near 1, "
                           "so I(A) - I(B) does not rise with the code as a binary divider's")
    out = {"rt": _positive("vcm", vcm) / (2 * it)}
    out.update({f"tw{k}": float(weights[k]) for k in range(6)})
    out["twt"] = float(weights[6])
    return out


def cubic(thd_db, amplitude_v, loop_gain_3f0):
    """c3 of vod = y - c3 y^3 that gives the closed loop the distortion measured.

    Every harmonic is taken as the third: c3 A^2 / 4 of open-loop distortion is divided by
    abs(1 + T) at the third harmonic.
    """
    thd_db = _finite("thd_db", thd_db)
    if thd_db >= 0:
        raise MeasureError(f"thd_db = {thd_db:g}: harmonics as large as the fundamental")
    amplitude_v = _positive("amplitude", amplitude_v)
    return 4 * 10 ** (thd_db / 20) * abs(1 + complex(loop_gain_3f0)) / amplitude_v ** 2


def gain_match_db(f_model, a_model, f_circuit, a_circuit, f_low=100.0, f_high=10e3):
    """Largest abs difference in dB between two gains over f_low..f_high, on common frequencies."""
    points = {}
    for name, f, a in (("model", f_model, a_model), ("circuit", f_circuit, a_circuit)):
        f = np.asarray(f, dtype=float)
        a = np.asarray(a)
        if f.shape != a.shape or f.size == 0:
            raise MeasureError(f"{name} gain: frequency and gain differ in length or are empty")
        if not (np.all(np.isfinite(f)) and np.all(np.isfinite(a))) or np.any(np.abs(a) == 0):
            raise MeasureError(f"{name} gain holds NaN, infinity or zero")
        keep = (f >= f_low * (1 - 1e-9)) & (f <= f_high * (1 + 1e-9))
        points[name] = {round(math.log10(x), 6): abs(y) for x, y in zip(f[keep], a[keep])}
    common = sorted(set(points["model"]) & set(points["circuit"]))
    if len(common) < 2 or common[0] > math.log10(f_low) + 1e-6 or common[-1] < math.log10(f_high) - 1e-6:
        raise MeasureError(f"the two gains share no frequencies covering {f_low:g} to {f_high:g} Hz")
    return max(abs(20 * math.log10(points["model"][k] / points["circuit"][k])) for k in common)


def model_card(name, parameters):
    """A .model line of the compiled module docent_gain."""
    values = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model {name} docent_gain {values}\n"
