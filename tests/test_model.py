import math
import subprocess
from pathlib import Path

import pytest

from docent.ngspice_io import read_measures

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_check.sp"

# defaults of model/docent_gain.va
RUNIT, FIRST, RON0, RX, ZT, RT = 20e3, 0.98984, 1e3, 500.0, 64e6, 1.06e6


def x32():
    r1 = FIRST * RUNIT + RON0 / 32
    rf = 32 * RUNIT + RON0
    parallel = (r1 + 200) * RX / (r1 + 200 + RX)
    loop = ZT * parallel / (RX * (rf + parallel))
    return r1, rf, loop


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
    return read_measures(done.stdout)


def test_gain_x32(figures):
    r1, rf, loop = x32()
    ideal = 20 * math.log10(rf / (r1 + 200) * loop / (1 + loop))
    assert figures["g5_db"] == pytest.approx(ideal, abs=0.01)


def test_codes_6_and_7_are_x32(figures):
    assert figures["g7_db"] == pytest.approx(figures["g5_db"], abs=1e-9)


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


def test_unknown_model_parameter_fails(tmp_path):
    from docent.errors import MeasureError
    from docent.model_deck import compile_model, run

    osdi = compile_model(tmp_path)
    text = CASE.read_text().replace("pre_osdi OSDI", f"pre_osdi {osdi}")
    text = text.replace(".model check docent_gain", ".model check docent_gain rff=620k")
    with pytest.raises(MeasureError, match="unrecognized parameter"):
        run(tmp_path, "unknown", text, model=True)
