import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from docent.errors import MeasureError
from docent.ngspice_io import read_measures

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_check.sp"

# defaults of model/docent_gain.va
RUNIT, FIRST, RON0, RF, RX, ZT, FP2, RT = 20e3, 0.98984, 1e3, 640e3, 500.0, 64e6, 2e6, 1.06e6
BOLTZMANN = 1.380649e-23
RF_UNITS = [32, 36, 40, 45, 51, 57]


def x32(fine=0):
    r1 = FIRST * RUNIT + RON0 / 32
    rf = RF * RF_UNITS[fine] / 32 + RON0
    parallel = (r1 + 200) * RX / (r1 + 200 + RX)
    loop = ZT * parallel / (RX * (rf + parallel))
    return r1, rf, loop


def ideal_gain_db(r1, rf, loop):
    return 20 * math.log10(rf / (r1 + 200) * loop / (1 + loop))


def closed_loop_bandwidth(f3db_hz, fine):
    """The -3 dB point at fine code F of a two-pole loop whose first pole was placed for f3db_hz
    at F = 0, as the model places it."""
    _, _, loop0 = x32(0)
    _, _, loop = x32(fine)
    f = np.logspace(3, 5, 20001)

    def closed(fp1, t0):
        t = t0 / ((1 + 1j * f / fp1) * (1 + 1j * f / FP2))
        return np.abs(t / (1 + t)) / (t0 / (1 + t0))

    low, high = 1.0, 1e4
    for _ in range(60):
        pole = (low * high) ** 0.5
        if np.interp(f3db_hz, f, closed(pole, loop0)) < 2 ** -0.5:
            low = pole
        else:
            high = pole
    magnitude = closed(pole, loop)
    k = np.nonzero(magnitude < 2 ** -0.5)[0][0]
    return np.interp(2 ** -0.5, magnitude[k:k - 2:-1], f[k:k - 2:-1])


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "docent_gain.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "docent_gain.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    deck = folder / "model_check.sp"
    deck.write_text(CASE.read_text().replace("pre_osdi OSDI", f"pre_osdi {osdi}"))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = read_measures(done.stdout)
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "fine_db":
            figures[f"f{words[1]}_db"] = float(words[2])
    return figures


def test_gain_x32(figures):
    assert figures["g5_db"] == pytest.approx(ideal_gain_db(*x32()), abs=0.01)


def test_codes_6_and_7_are_x32(figures):
    assert figures["g7_db"] == pytest.approx(figures["g5_db"], abs=1e-9)


@pytest.mark.parametrize("fine", range(6))
def test_fine_code_takes_its_rf_units(figures, fine):
    assert figures[f"f{fine}_db"] == pytest.approx(ideal_gain_db(*x32(fine)), abs=0.01)


def test_fine_codes_6_and_7_are_5(figures):
    assert figures["f6_db"] == pytest.approx(figures["f5_db"], abs=1e-9)
    assert figures["f7_db"] == pytest.approx(figures["f5_db"], abs=1e-9)


@pytest.mark.parametrize("fine", [0, 5])
def test_noise_follows_rf(figures, fine):
    # both sides: 4kT (R1 + 200) + 4kT (R1 + 200)^2 / Rf(F) at the input, times the gain
    r1, rf, _ = x32(fine)
    source = r1 + 200
    gain = 10 ** (figures["g5_db" if fine == 0 else "f5_db"] / 20)
    expected = 8 * BOLTZMANN * 300.15 * gain ** 2 * (source + source ** 2 / rf)
    assert figures[f"noise_f{fine}"] ** 2 == pytest.approx(expected, rel=2e-3)


def test_trim_step(figures):
    _, rf, loop = x32()
    lsb_mv = 1000 * 0.9 / (2 * RT) / 32 * rf * loop / (1 + loop)
    assert abs(figures["vod32_mv"]) < 1e-6
    assert figures["trim_step_mv"] == pytest.approx(lsb_mv, rel=0.01)
    assert figures["trim_step_mv"] == pytest.approx(8.5, rel=0.05)


def test_offsets_raise_vod(figures):
    r1, rf, loop = x32()
    closed = loop / (1 + loop)
    assert figures["ioff_vod_mv"] == pytest.approx(10e-9 * rf * 1000 * closed, rel=0.02)
    assert figures["voff_vod_mv"] == pytest.approx((1 + rf / (r1 + 200)) * closed, rel=0.02)


def test_bandwidth_asked(figures):
    assert figures["bw20_hz"] == pytest.approx(20e3, rel=0.01)
    assert figures["bw5_hz"] > 30e3


def test_bandwidth_asked_falls_at_fine_code_5(figures):
    # the first pole stays where F = 0 placed it, so the lower loop gain narrows the band
    assert figures["bw20_f5_hz"] == pytest.approx(closed_loop_bandwidth(20e3, 5), rel=0.01)
    assert figures["bw20_f5_hz"] < 13e3


def test_model_bench_gain_deck_steps_the_fine_code(tmp_path):
    from docent.model_deck import CARD, compile_model, run
    from docent.model_fit import model_card

    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    osdi = compile_model(tmp_path)
    text = bench.model_gain_deck(".temp 27\n.param vdd=1.8", osdi, model_card(CARD, {"rsrc": 200}))
    run(tmp_path, "gain_model", text, model=True)
    low = bench.gain_file(tmp_path, "gain_model")
    high = bench.gain_file(tmp_path, "gain_model_f5")
    r1, rf0, loop0 = x32(0)
    _, rf5, loop5 = x32(5)
    assert bench.gain_at_db(*low) == pytest.approx(ideal_gain_db(r1, rf0, loop0), abs=0.01)
    assert bench.fine_step_db("model", low, high) == pytest.approx(
        20 * math.log10(rf5 * loop5 * (1 + loop0) / (rf0 * loop0 * (1 + loop5))), abs=0.01)
    with pytest.raises(MeasureError, match="fine code 5"):
        bench.fine_step_db("model", low, low)


def test_unknown_model_parameter_fails(tmp_path):
    from docent.model_deck import compile_model, run

    osdi = compile_model(tmp_path)
    text = CASE.read_text().replace("pre_osdi OSDI", f"pre_osdi {osdi}")
    text = text.replace(".model check docent_gain", ".model check docent_gain rff=620k")
    with pytest.raises(MeasureError, match="unrecognized parameter"):
        run(tmp_path, "unknown", text, model=True)
