"""Phase margins of the local loops from the loops bench's impedance files.

Reads, in $SIGNOFF_DIR, loops_LOOP_alive.txt and loops_LOOP_killed.txt for every loop that
bench/loops.sp writes, and prints each loop's margin (pm_LOOP_deg) and crossover
(fu_LOOP_khz), the least margin (pm_min_deg), and for the cf_out regulators the loop gain at
100 Hz (t100_LOOP_db). A missing file, a NaN, a return ratio that starts below 1 or never
falls through 1, or one with a right-half-plane pole (docent.loop.guarded_phase_margin), where no
margin can be read, is an error with a nonzero exit.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from docent.blackman import magnitude_db_at, read_blackman  # noqa: E402
from docent.errors import MeasureError  # noqa: E402
from docent.loop import guarded_phase_margin  # noqa: E402

LOOPS = ("fap", "fan", "fip", "fin", "cop", "con", "ref")
REGULATORS = ("cop", "con")


def loop_figures(folder, loop):
    """{figure name: value} of one loop."""
    stem = os.path.join(folder, f"loops_{loop}")
    f, t = read_blackman(stem + "_alive.txt", stem + "_killed.txt")
    pm, fu = guarded_phase_margin(f, t)
    figures = {f"pm_{loop}_deg": pm, f"fu_{loop}_khz": fu / 1e3}
    if loop in REGULATORS:
        figures[f"t100_{loop}_db"] = magnitude_db_at(f, t, 100.0)
    return figures


def measure(folder):
    """({figure name: value}, [error text]); pm_min_deg only when every loop was measured."""
    figures = {}
    errors = []
    for loop in LOOPS:
        try:
            figures.update(loop_figures(folder, loop))
        except MeasureError as error:
            errors.append(f"{loop}: {error}")
    if not errors:
        figures["pm_min_deg"] = min(figures[f"pm_{loop}_deg"] for loop in LOOPS)
    return figures, errors


def main(folder):
    figures, errors = measure(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    if errors:
        sys.exit("loops_post: " + "; ".join(errors))


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
