"""Phase and gain margins of the local loops from the loops bench's impedance files.

Reads, in $SIGNOFF_DIR, loops_LOOP_CASE_alive.txt and loops_LOOP_CASE_killed.txt for every loop
and input common-mode case that bench/loops.sp writes. For each loop and case it prints every
unity crossing (fu_LOOP_CASE_K_khz, pm_LOOP_CASE_K_deg, K from 1), the least margin over them
(pm_LOOP_CASE_deg, at fu_LOOP_CASE_khz), the gain margin above the last crossing
(gm_LOOP_CASE_db, a lower bound at 1 GHz if the phase never reaches -180 deg), and for the
cf_out regulators the loop gain at 100 Hz (t100_LOOP_CASE_db). pm_LOOP_deg and gm_LOOP_db are
the least over the cases, and pm_min_deg the least margin of all. A missing file, a NaN, a
return ratio that starts below 1 or never falls through 1, or one with a right-half-plane pole
(docent.loop.guarded_phase_margin), where no margin can be read, is an error with a nonzero
exit, and pm_min_deg is then not printed.
Where the deck also ran fine code 5 (x1, 0.85 V), it wrote loops_fine.txt and the follower loops'
files of case f5; their figures are printed as above, with pm_min_f5_deg their least margin.
pm_min_deg stays the figure of the fine code 0.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from docent.blackman import magnitude_db_at, read_blackman  # noqa: E402
from docent.errors import MeasureError  # noqa: E402
from docent.loop import gain_margin, guarded_phase_margin, unity_crossings  # noqa: E402

LOOPS = ("fap", "fan", "fip", "fin", "cop", "con", "ref")
REGULATORS = ("cop", "con")
CASES = ("085", "090", "095")
FOLLOWERS = ("fap", "fan", "fip", "fin")


def case_figures(folder, loop, case):
    """{figure name: value} of one loop at one input common mode."""
    stem = os.path.join(folder, f"loops_{loop}_{case}")
    f, t = read_blackman(stem + "_alive.txt", stem + "_killed.txt")
    guarded_phase_margin(f, t)
    crossings = unity_crossings(f, t)
    name = f"{loop}_{case}"
    figures = {}
    for k, (pm, fu) in enumerate(crossings, start=1):
        figures[f"fu_{name}_{k}_khz"] = fu / 1e3
        figures[f"pm_{name}_{k}_deg"] = pm
    pm, fu = min(crossings)
    figures[f"pm_{name}_deg"] = pm
    figures[f"fu_{name}_khz"] = fu / 1e3
    figures[f"gm_{name}_db"] = gain_margin(f, t)[0]
    if loop in REGULATORS:
        figures[f"t100_{name}_db"] = magnitude_db_at(f, t, 100.0)
    return figures


def measure(folder):
    """({figure name: value}, [error text]); pm_min_deg only when every loop and case was read."""
    figures = {}
    errors = []
    for loop in LOOPS:
        read = []
        for case in CASES:
            try:
                figures.update(case_figures(folder, loop, case))
                read.append(case)
            except MeasureError as error:
                errors.append(f"{loop} at {case}: {error}")
        if read:
            figures[f"pm_{loop}_deg"] = min(figures[f"pm_{loop}_{case}_deg"] for case in read)
            figures[f"gm_{loop}_db"] = min(figures[f"gm_{loop}_{case}_db"] for case in read)
    if not errors:
        figures["pm_min_deg"] = min(figures[f"pm_{loop}_deg"] for loop in LOOPS)
    marker = os.path.join(folder, "loops_fine.txt")
    if os.path.exists(marker):
        with open(marker) as handle:
            fine = handle.read().split()
        if fine != ["f5"]:
            errors.append(f"loops_fine.txt holds {fine}, not the case f5")
            return figures, errors
        fine_errors = []
        for loop in FOLLOWERS:
            try:
                figures.update(case_figures(folder, loop, "f5"))
            except MeasureError as error:
                fine_errors.append(f"{loop} at f5: {error}")
        if not fine_errors:
            figures["pm_min_f5_deg"] = min(figures[f"pm_{loop}_f5_deg"] for loop in FOLLOWERS)
        errors += fine_errors
    return figures, errors


def main(folder):
    figures, errors = measure(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    if errors:
        sys.exit("loops_post: " + "; ".join(errors))


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
