"""Headers and deck comparison of the command benches (docent.deck)."""

import pytest

from docent.deck import TYPICAL_MODELS, same_circuit, typical_header
from docent.errors import MeasureError


def kit(tmp_path, skip=None):
    combined = tmp_path / "sky130A/libs.tech/combined"
    for name in TYPICAL_MODELS:
        if name != skip:
            (combined / name).parent.mkdir(parents=True, exist_ok=True)
            (combined / name).write_text("* model\n")
    return tmp_path


def test_typical_header_includes_each_model_file(tmp_path):
    header = typical_header(kit(tmp_path))
    includes = [line.split()[1] for line in header.splitlines() if line.startswith(".include")]
    assert includes == [str(tmp_path / "sky130A/libs.tech/combined" / name) for name in TYPICAL_MODELS]
    assert ".lib" not in header
    assert ".temp 27" in header and ".param vdd=1.8" in header and ".param MC_MM_SWITCH=0" in header


def test_typical_header_refuses_a_missing_model_file(tmp_path):
    with pytest.raises(MeasureError, match="corners/tt.spice"):
        typical_header(kit(tmp_path, skip="corners/tt.spice"))


def test_same_circuit_ignores_comments_and_spacing():
    first = "* corner run\n.temp 27\n.option seed=1 \nr1 a b 1k\n"
    second = "* typical run\n\n.temp  27\n.option seed=1\n   r1 a b 1k\n"
    assert same_circuit(first, second)


@pytest.mark.parametrize("other", [
    "* run\n.temp 85\n.option seed=1\nr1 a b 1k\n",
    "* run\n.temp 27\n.option seed=1\n",
    "* run\n.temp 27\n.option seed=1\nr1 a b 1k\nr2 b 0 1k\n",
])
def test_same_circuit_sees_a_changed_line(other):
    assert not same_circuit("* run\n.temp 27\n.option seed=1\nr1 a b 1k\n", other)
