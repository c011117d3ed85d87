from pathlib import Path

import pytest

from docent.errors import MeasureError
from docent.noise import contributors, extracted_names, flatten, largest, parse_subckts, read_values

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


NAMES = Path(__file__).resolve().parent / "cases"


def extracted_case():
    schematic = parse_subckts((NAMES / "noise_names_schematic.spice").read_text())
    extracted = parse_subckts((NAMES / "noise_names_extracted.spice").read_text())
    return extracted_names(extracted, schematic, "core")


def test_fingers_stacks_and_segments_take_schematic_names():
    names = extracted_case()
    assert names["x0"] == names["x1"] == "xp.xma"
    assert names["x2"] == "xp.xmb"
    assert names["x3"] == names["x4"] == "xp.{xmt,xmu}"
    assert names["x5"] == names["x6"] == "xp.xr1"
    assert names["x7"] == "xp.xr2"
    assert names["x8"] == "x8 (dummy nfet_01v8)"
    assert "x9" not in names


def test_extracted_listing_sums_by_schematic_device():
    ranked = largest((NAMES / "noise_names_listing.txt").read_text(), count=3, names=extracted_case())
    assert [path for path, _, _ in ranked] == ["xdut.xp.xr1", "xdut.xp.xma", "xdut.xp.xmb"]
    # segments 0.6 and 0.8 uV/rtHz summed in power: 1.0 uV/rtHz at the output, gain 20
    assert ranked[0][1] == pytest.approx(50.0, rel=1e-6)
    assert ranked[1][1] == pytest.approx(25.0, rel=1e-6)


def test_flatten_names_nets_as_an_extraction():
    leaves = flatten(parse_subckts((NAMES / "noise_names_schematic.spice").read_text()), "core")
    nets = {path: nets for path, _, nets in leaves}
    assert nets["xp.xma"] == ["xp_o1", "inp", "xp_tail", "vss"]
    assert nets["xp.xmb"][0] == "out"


def test_missing_core_fails():
    with pytest.raises(MeasureError):
        extracted_names({}, parse_subckts((NAMES / "noise_names_schematic.spice").read_text()), "core")
