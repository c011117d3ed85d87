from pathlib import Path

import pytest

from docent.errors import MeasureError
from docent.noise import contributors, largest, read_values

CASE = Path(__file__).resolve().parent / "cases" / "noise_listing.txt"


def test_resistors_and_devices_ranked():
    ranked = largest(CASE.read_text())
    assert [path for path, _, _ in ranked] == ["xdut.xr", "xdut.xa", "xdut.xb"]
    # resistor: rbody and rhead summed in power, 1.3 uV/rtHz at the output, gain 20
    assert ranked[0][1] == pytest.approx(65.0, rel=1e-6)
    assert ranked[1][1] == pytest.approx(50.0, rel=1e-6)
    assert ranked[2][1] == pytest.approx(25.0, rel=1e-6)
    assert sum(share for _, _, share in ranked) == pytest.approx(1.0)


def test_parts_are_not_counted_twice():
    _, powers = contributors(read_values(CASE.read_text()))
    assert powers["xdut.xa"] == pytest.approx(1e-12)
    assert powers["xdut.xr"] == pytest.approx(1.69e-12)


def test_missing_reference_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("inoise"))
    with pytest.raises(MeasureError):
        largest(text)


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        largest(CASE.read_text().replace("5.0000000000e-07", "five", 1))


def test_no_contributors_fails():
    with pytest.raises(MeasureError):
        largest("onoise_spectrum = 1e-6\ninoise_spectrum = 1e-7\n")
