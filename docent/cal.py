"""Judging the start-up offset search of docent_cal against the model's own trim curve.

A stored word passes when its |Vod| exceeds the smallest |Vod| of the curve by no more than
the readings allow. Each of the two readings that the rounding compares is off by at most half
an ADC step plus what is left, after the settling wait, of the largest trim step taken before a
reading (32 codes, from the last code of one gain code back to mid-scale), so the allowance is
one ADC step plus twice exp(-taus) of that step. On a curve with 8.5 mV per code this is about
0.75 mV, well under the half code (4.2 mV) that a truncating search loses on average.
"""

import math

import numpy as np

from .errors import MeasureError

CODES = 64
LARGEST_STEP_CODES = 32


def _curve(curve_mv):
    curve = np.asarray(curve_mv, dtype=float)
    if curve.shape != (CODES,):
        raise MeasureError(f"a trim curve has {CODES} codes, not {curve.size}")
    if not np.all(np.isfinite(curve)):
        raise MeasureError("the trim curve holds a value that is not a number")
    return curve


def best_code(curve_mv):
    """The code whose |Vod| is smallest."""
    return int(np.argmin(np.abs(_curve(curve_mv))))


def allowed_miss_mv(curve_mv, adc_lsb_mv, settle_taus):
    """How far |Vod| at a stored word may exceed the best code's, in mV."""
    curve = _curve(curve_mv)
    if adc_lsb_mv <= 0 or settle_taus <= 0:
        raise MeasureError("the ADC step and the settling wait must be positive")
    code_mv = abs(curve[-1] - curve[0]) / (CODES - 1)
    return adc_lsb_mv + 2 * math.exp(-settle_taus) * LARGEST_STEP_CODES * code_mv


def word_miss_mv(curve_mv, word):
    """|Vod| at the word less |Vod| at the best code, in mV."""
    curve = _curve(curve_mv)
    if not isinstance(word, (int, np.integer)) or not 0 <= word < CODES:
        raise MeasureError(f"{word!r} is not a trim code")
    return float(abs(curve[word]) - np.min(np.abs(curve)))


def logic_levels(volts, vdd):
    """0 or 1 for each sample of a bridged logic output, -1 where it is neither (unknown).

    A level is taken below a quarter and above three quarters of vdd; the bench's bridge puts
    an unknown state at vdd/2.
    """
    values = np.asarray(volts, dtype=float)
    if values.size == 0:
        raise MeasureError("no samples of a logic output")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a logic output holds a value that is not a number")
    levels = np.full(values.shape, -1, dtype=int)
    levels[values < 0.25 * vdd] = 0
    levels[values > 0.75 * vdd] = 1
    return levels
