from pathlib import Path

import numpy as np
import pytest

from docent import ecg
from docent.errors import MeasureError
from docent.model_records import CORNERS, committed_card, read_card, trim_figures

ROOT = Path(__file__).resolve().parent.parent


def test_trim_figures_known_curve():
    vod = 8.5 * (np.arange(64) - 32.0)
    vod[40:] += 4.25
    figures = trim_figures(vod)
    assert figures["step_mv"] == pytest.approx((8.5 * 63 + 4.25) / 63)
    assert figures["dnl_code"] == 40
    assert figures["dnl_max_lsb"] == pytest.approx(12.75 / figures["step_mv"] - 1)
    assert figures["span_mv"] == pytest.approx(8.5 * 31 + 4.25)


def test_card_read(tmp_path):
    card = tmp_path / "tt.spice"
    card.write_text("* fitted\n.temp 27\n.param vdd=1.8\n.model fitted docent_gain zt=3e8\n")
    assert read_card(card) == (27.0, 1.8, ".model fitted docent_gain zt=3e8")


def test_card_without_supply_fails(tmp_path):
    card = tmp_path / "tt.spice"
    card.write_text(".temp 27\n.model fitted docent_gain zt=3e8\n")
    with pytest.raises(MeasureError, match="vdd"):
        read_card(card)


def test_card_garbled_fails(tmp_path):
    card = tmp_path / "tt.spice"
    card.write_text(".temp 27\n.param vdd=1.8\nzt=3e8\n.model fitted docent_gain\n")
    with pytest.raises(MeasureError, match="unexpected"):
        read_card(card)


def test_committed_card_of_its_corner(tmp_path):
    (tmp_path / "ss_cold.spice").write_text(".temp -20\n.param vdd=1.7\n.model fitted docent_gain zt=3e8\n")
    assert committed_card("ss_cold", "-20", "1.7", tmp_path) == ".model fitted docent_gain zt=3e8"


def test_committed_card_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no committed card"):
        committed_card("tt", "27", "1.8", tmp_path)


def test_committed_card_of_another_corner_fails(tmp_path):
    (tmp_path / "ss_hot.spice").write_text(".temp -20\n.param vdd=1.7\n.model fitted docent_gain zt=3e8\n")
    with pytest.raises(MeasureError, match="the corner ss_hot of 85 C"):
        committed_card("ss_hot", "85", "1.7", tmp_path)


def test_every_corner_has_a_committed_card_that_reads():
    for corner in CORNERS:
        temp, vdd, model = read_card(ROOT / "model" / "cards" / f"{corner}.spice")
        assert model.startswith(".model fitted docent_gain ")


def test_ecg_record_rate_and_r_wave():
    t, v = ecg.record(60.0, 500.0)
    assert t[-1] == pytest.approx(60.0)
    beats = ecg.beats(60.0)
    assert 68 <= beats.size <= 76
    peak = np.interp(beats[10], t, v)
    assert peak == pytest.approx(10e-3, abs=2.5e-3)


def test_ecg_record_too_short_fails():
    with pytest.raises(ValueError):
        ecg.record(30.0)
