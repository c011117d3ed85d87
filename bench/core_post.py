"""Post script of the core bench: return ratio of norton alone at 100 Hz, and its phase margin."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from docent.errors import MeasureError  # noqa: E402
from docent.loop import magnitude_at, phase_margin, tian_return_ratio  # noqa: E402
from docent.ngspice_io import read_wrdata  # noqa: E402


def main(folder):
    try:
        dm = read_wrdata(os.path.join(folder, "core_dm.txt"), 4, complex_values=True)
        ratio = tian_return_ratio(*dm.vectors)
        gain_db = magnitude_at(dm.scale, ratio, 100.0)
        pm, fu = phase_margin(dm.scale, ratio)
    except (MeasureError, OSError) as error:
        sys.exit(f"core_post: {error}")
    print(f"loop_gain_db = {gain_db:.3f}")
    print(f"pm_core_deg = {pm:.3f}")
    print(f"fu_core_khz = {fu / 1e3:.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
