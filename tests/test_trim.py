"""The start-up offset search on synthetic trim curves (tests/cases/trim_*.csv)."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from docent.errors import MeasureError
from docent.trim import MAX_READS, read_curve_csv, search, span_mv

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LSB = 8.5
TOL_MV = 0.01


def run_case(name):
    curve = read_curve_csv(CASES / name)
    best = min(abs(v) for v in curve.values())
    result = search(curve.__getitem__)
    return curve, best, result


def check_common(curve, result):
    assert len(result.reads) <= MAX_READS
    assert len({code for code, _ in result.reads}) == len(result.reads)      # no code read twice
    assert all(curve[code] == value for code, value in result.reads)
    assert result.residual_mv == curve[result.code]


@pytest.mark.parametrize("name", [
    "trim_linear.csv",
    "trim_dnl_msb_large.csv",
    "trim_dnl_msb_small.csv",
    pytest.param("trim_nonmonotonic.csv", marks=pytest.mark.xfail(strict=True, reason=(
        "the curve crosses zero three times (the 31 -> 32 step goes back by half an LSB): "
        "the sign search ends on the pair 32 (-5.10 mV), 33 (+3.40 mV) and returns 33, "
        "while code 31 gives -0.85 mV"))),
])
def test_search_finds_the_best_code(name):
    curve, best, result = run_case(name)
    check_common(curve, result)
    assert not result.outside_span
    assert abs(result.residual_mv) <= best + TOL_MV


def test_linear_case_rounds_down_and_dnl_cases_round_up():
    # Rounding matters in both directions: a sign-only search would miss one of them.
    assert run_case("trim_linear.csv")[2].code == 20               # -2.55 beats +5.95
    assert run_case("trim_dnl_msb_large.csv")[2].code == 32        # +4.75 beats -8.00
    assert run_case("trim_dnl_msb_small.csv")[2].code == 32        # +1.25 beats -3.00


@pytest.mark.parametrize("name, code", [("trim_outside_high.csv", 0), ("trim_outside_low.csv", 63)])
def test_offset_outside_the_span(name, code):
    curve, best, result = run_case(name)
    check_common(curve, result)
    assert result.outside_span
    assert result.code == code
    assert abs(result.residual_mv) <= best + TOL_MV


def test_span_of_the_linear_case():
    curve = read_curve_csv(CASES / "trim_linear.csv")
    assert span_mv(curve.__getitem__) == pytest.approx(31 * LSB, abs=1e-3)


def test_monotonic_curves_with_dnl():
    # 200 monotonic curves, DNL within 0.25 LSB at every step, zero anywhere inside the span:
    # the rounding search returns the best code, within LSB/2 (1 + DNL).
    rng = np.random.default_rng(20240601)
    for _ in range(200):
        steps = LSB * (1 + rng.uniform(-0.25, 0.25, size=63))
        vod = np.concatenate([[0.0], np.cumsum(steps)])
        vod -= rng.uniform(vod[0] + 0.1, vod[-1] - 0.1)
        result = search(lambda c: float(vod[c]))
        assert not result.outside_span
        assert abs(result.residual_mv) == pytest.approx(np.min(np.abs(vod)))
        assert abs(result.residual_mv) <= LSB / 2 * 1.25 + 1e-9
        assert len(result.reads) <= MAX_READS


def test_exact_zero_at_code_zero_is_inside_the_span():
    result = search(lambda c: LSB * c)
    assert (result.code, result.residual_mv, result.outside_span) == (0, 0.0, False)


def test_bad_readings_are_refused():
    with pytest.raises(MeasureError, match="nan"):
        search(lambda c: float("nan"))
    with pytest.raises(MeasureError, match="not a number"):
        search(lambda c: "high")


def test_bad_curve_files(tmp_path):
    (tmp_path / "short.csv").write_text("code,vod_mv\n0,1.0\n1,2.0\n")
    with pytest.raises(MeasureError, match="0..63"):
        read_curve_csv(tmp_path / "short.csv")
    (tmp_path / "cols.csv").write_text("code,vod\n0,1.0\n")
    with pytest.raises(MeasureError, match="columns"):
        read_curve_csv(tmp_path / "cols.csv")
    rows = "\n".join(f"{k},{'nan' if k == 7 else k}" for k in range(64))
    (tmp_path / "nan.csv").write_text("code,vod_mv\n" + rows + "\n")
    with pytest.raises(MeasureError, match="nan"):
        read_curve_csv(tmp_path / "nan.csv")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "docent.trim", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_prints_code_and_residual():
    out = run_cli(CASES / "trim_linear.csv")
    assert out.returncode == 0, out.stderr
    assert "trim_code = 20" in out.stdout
    assert "residual_mv = -2.5500" in out.stdout
    assert "outside" not in out.stdout


def test_cli_says_outside_span():
    out = run_cli(CASES / "trim_outside_high.csv")
    assert out.returncode == 0, out.stderr
    assert "trim_code = 0" in out.stdout
    assert "the offset lies outside the trim span" in out.stdout


def test_cli_bad_file(tmp_path):
    out = run_cli(tmp_path / "absent.csv")
    assert out.returncode != 0
    assert "no such file" in out.stderr


class FakeSpice:
    """Vod = 8.5 mV a code from -60 mV at code 32, halved at each lower gain code."""

    def __init__(self):
        self.sources, self.ops = {}, 0

    def command(self, line):
        words = line.split()
        if words[0] == "alter":
            self.sources[words[1]] = float(words[-1])
        elif words[0] == "op":
            self.ops += 1

    def code(self, prefix, count):
        return sum(1 << bit for bit in range(count) if self.sources[f"v{prefix}{bit}"] > 0.9)

    def value(self, name):
        vod = (-60 + LSB * (self.code("t", 6) - 32)) / 2 ** (5 - self.code("g", 3)) / 1000
        return 0.9 + vod / 2 if name == "v(outp)" else 0.9 - vod / 2


def test_trim_bench_simulates_each_pair_once():
    import importlib.util
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    spice = FakeSpice()
    chip = bench.Chip(spice, 1.8)
    assert chip.vod_mv(32) == pytest.approx(-60)
    result = search(chip.adc)
    assert chip.vod_mv(result.code) == pytest.approx(-60 + LSB * (result.code - 32))
    assert span_mv(chip.vod_mv) == pytest.approx(LSB * 31)
    assert chip.vod_mv(result.code, 0) == pytest.approx(chip.vod_mv(result.code) / 32)
    pairs = {(code, 5) for code, _ in result.reads} | {(0, 5), (63, 5), (result.code, 0)}
    assert spice.ops == len(pairs) == len(chip.vods)
