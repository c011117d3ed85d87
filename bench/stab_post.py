"""Post script of the stability bench: phase margins of the differential and common-mode loops.

Reads, in $SIGNOFF_DIR, stab_dm.txt (frequency and the four complex probe quantities of Tian's
method, v1 i1 v2 i2, written by wrdata with one scale column) and stab_cm.txt (frequency and the
complex common-mode return ratio from Blackman's formula at VC). Prints pm_dm_deg, pm_cm_deg and
the unity-gain frequencies in kHz. Any unreadable file, NaN, a return ratio that never crosses
unity, or one with a right-half-plane pole or read above its dominant pole, where its sign at DC
is unknown (docent.loop.guarded_phase_margin), is an error with a nonzero exit, never a number.
Where the deck also ran fine code 5 (x32), it wrote stab_fine.txt and the same two files with the
suffix _f5, whose figures are printed with the same suffix (pm_dm_f5_deg and so on).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from docent.errors import MeasureError  # noqa: E402
from docent.loop import guarded_phase_margin, tian_return_ratio  # noqa: E402
from docent.ngspice_io import read_wrdata  # noqa: E402


def margins(folder, suffix=""):
    """[(name, value)] of the two loops from stab_dm<suffix>.txt and stab_cm<suffix>.txt."""
    try:
        dm = read_wrdata(os.path.join(folder, f"stab_dm{suffix}.txt"), 4, complex_values=True)
        pm_dm, fu_dm = guarded_phase_margin(dm.scale, tian_return_ratio(*dm.vectors))
    except (MeasureError, OSError) as error:
        sys.exit(f"stab_post: differential loop{suffix}: {error}")
    try:
        cm = read_wrdata(os.path.join(folder, f"stab_cm{suffix}.txt"), 1, complex_values=True)
        pm_cm, fu_cm = guarded_phase_margin(cm.scale, cm.vectors[0])
    except (MeasureError, OSError) as error:
        sys.exit(f"stab_post: common-mode loop{suffix}: {error}")
    return [(f"pm_dm{suffix}_deg", pm_dm), (f"fu_dm{suffix}_khz", fu_dm / 1e3),
            (f"pm_cm{suffix}_deg", pm_cm), (f"fu_cm{suffix}_khz", fu_cm / 1e3)]


def main(folder):
    figures = margins(folder)
    marker = os.path.join(folder, "stab_fine.txt")
    if os.path.exists(marker):
        with open(marker) as handle:
            fine = handle.read().split()
        if fine != ["5"]:
            sys.exit(f"stab_post: stab_fine.txt holds {fine}, not the fine code 5")
        figures += margins(folder, "_f5")
    for name, value in figures:
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
