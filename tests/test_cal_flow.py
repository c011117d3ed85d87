"""The reader of docent_cal's flow report and the bus check against the amplifier's pins."""

from pathlib import Path

import pytest

from docent.cal_flow import check_interface, count_drc, read_drc, read_report
from docent.errors import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def test_known_report():
    figures = read_report(CASES / "flow_report.txt")
    assert figures["period_ns"] == 100.0
    assert figures["setup_slack_ns"] == pytest.approx(76.90247589733501)
    assert figures["hold_slack_ns"] == pytest.approx(0.08900036515236312)
    assert figures["setup"]["fast"] == pytest.approx(78.81024766966956)
    assert figures["hold"]["slow"] == pytest.approx(0.828850289640542)
    assert figures["drc_errors"] == 0
    assert figures["flow_seconds"] == 200


def test_failing_figures_are_read_as_they_are():
    figures = read_report(CASES / "flow_report_failing.txt")
    assert figures["hold_slack_ns"] == pytest.approx(-0.042)
    assert figures["drc_errors"] == 3


@pytest.mark.parametrize("name, says", [
    ("flow_report_no_fast.txt", "hold_slack_ns for corners"),
    ("flow_report_garbled.txt", "not a number"),
    ("flow_report_untimed.txt", "no timed path"),
    ("flow_report_period.txt", "clock period"),
    ("flow_report_cut.txt", "unknown line"),
    ("no_such_report.txt", "no flow report"),
])
def test_bad_report_fails(name, says):
    with pytest.raises(MeasureError, match=says):
        read_report(CASES / name)


def test_buses_match_the_amplifier():
    bits = read_report(CASES / "flow_report.txt")["port_bits"]
    assert check_interface(bits, (CASES / "flow_pins.spice").read_text()) == {
        "trim_bits": 6, "gain_bits": 3, "fine_bits": 3}


def test_narrow_trim_fails():
    bits = read_report(CASES / "flow_report.txt")["port_bits"]
    with pytest.raises(MeasureError, match="norton has 5 trim pins"):
        check_interface(bits, (CASES / "flow_pins_narrow.spice").read_text())


def test_decoder_without_fine_pins_fails():
    bits = read_report(CASES / "flow_report.txt")["port_bits"]
    with pytest.raises(MeasureError, match="pins F0.. are"):
        check_interface(bits, (CASES / "flow_pins_no_fine.spice").read_text())


def test_missing_cell_fails():
    bits = read_report(CASES / "flow_report.txt")["port_bits"]
    with pytest.raises(MeasureError, match="no .subckt gain_dec"):
        check_interface(bits, ".subckt norton T0 T1 T2 T3 T4 T5\n.ends\n")


def test_drc_file_counts():
    assert count_drc((CASES / "flow_drc_three.drc").read_text()) == 3
    assert read_drc(CASES / "flow_drc_clean.drc", 0) == 0


def test_drc_file_must_agree_with_the_report():
    with pytest.raises(MeasureError, match="the report says 0"):
        read_drc(CASES / "flow_drc_three.drc", 0)


@pytest.mark.parametrize("name, says", [
    ("flow_drc_garbled.drc", "unexpected line"),
    ("no_such_file.drc", "no DRC file"),
])
def test_bad_drc_file_fails(name, says):
    with pytest.raises(MeasureError, match=says):
        read_drc(CASES / name, 1)
