import math
import sys
from pathlib import Path

import numpy as np
import pytest

from docent.cal import allowed_miss_mv, best_code, logic_levels, word_miss_mv
from docent.errors import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import cal_sim  # noqa: E402

LSB = 8.5


def linear(zero, slope=LSB):
    return [slope * (code - zero) for code in range(64)]


def test_best_code_is_the_nearest_to_zero():
    assert best_code(linear(43.76)) == 44
    assert best_code(linear(43.3)) == 43
    assert best_code(linear(43.76, -LSB)) == 44


def test_ends_of_the_span():
    assert best_code(linear(-3.0)) == 0
    assert best_code(linear(70.0)) == 63


def test_allowance_is_one_adc_step_and_the_settling_left():
    allowed = allowed_miss_mv(linear(20.0), 0.25, 7)
    assert allowed == pytest.approx(0.25 + 2 * math.exp(-7) * 32 * LSB)
    assert allowed_miss_mv(linear(20.0), 0.25, 3.5) > 2 * allowed


def test_truncation_misses_and_rounding_does_not():
    curve = linear(43.76)
    allowed = allowed_miss_mv(curve, 0.25, 7)
    assert word_miss_mv(curve, 44) == pytest.approx(0.0)
    assert word_miss_mv(curve, 43) == pytest.approx(0.52 * LSB)
    assert word_miss_mv(curve, 43) > allowed
    assert word_miss_mv(curve, 45) > allowed


def test_a_near_tie_is_allowed_either_way():
    curve = linear(43.51)
    allowed = allowed_miss_mv(curve, 0.25, 7)
    assert word_miss_mv(curve, 43) <= allowed
    assert word_miss_mv(curve, 44) <= allowed


def test_garbled_curves_and_words_fail():
    with pytest.raises(MeasureError):
        best_code(linear(10.0)[:63])
    bad = linear(10.0)
    bad[5] = float("nan")
    with pytest.raises(MeasureError):
        best_code(bad)
    with pytest.raises(MeasureError):
        word_miss_mv(linear(10.0), 64)
    with pytest.raises(MeasureError):
        word_miss_mv(linear(10.0), None)
    with pytest.raises(MeasureError):
        allowed_miss_mv(linear(10.0), 0.0, 7)


def test_logic_levels():
    levels = logic_levels([0.0, 1.8, 0.9, 0.6, 1.2, 0.3, 1.5], 1.8)
    assert list(levels) == [0, 1, -1, -1, -1, 0, 1]
    with pytest.raises(MeasureError):
        logic_levels([], 1.8)
    with pytest.raises(MeasureError):
        logic_levels([0.0, float("nan")], 1.8)
    assert np.all(logic_levels([1.0, 1.0], 1.2) == 1)


def test_fine_schedule_of_the_cal_bench():
    cases = {case.name: case for case in cal_sim.cases()}
    during = cases["fine_during"]
    readback, stop = cal_sim.timeline(during)
    assert stop == readback + 16 * cal_sim.READBACK_STEP_US
    assert cal_sim.fine_at(during, readback, 200.0) == 0
    assert cal_sim.fine_at(during, readback, 1500.0) == 7
    assert cal_sim.fine_at(during, readback, readback + 1.0) == 1
    assert [cal_sim.fine_at(during, readback, readback + (index + 0.75) * cal_sim.READBACK_STEP_US)
            for index in range(8, 16)] == list(range(8))
    after = cases["fine_after"]
    assert cal_sim.fine_at(after, readback, readback - 60.0) == 0
    assert cal_sim.fine_at(after, readback, readback - 40.0) == 4
    steps = cal_sim.fine_steps(after, readback)
    assert [time for time, _ in steps] == sorted(time for time, _ in steps)
