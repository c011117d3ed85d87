"""Post script of the stability bench: phase margins of the differential and common-mode loops.

Reads, in $SIGNOFF_DIR, stab_dm.txt (frequency and the four complex probe quantities of Tian's
method, v1 i1 v2 i2, written by wrdata with one scale column) and stab_cm.txt (frequency and the
complex common-mode return ratio from Blackman's formula at VC). Prints pm_dm_deg, pm_cm_deg and
the unity-gain frequencies in kHz. Any unreadable file, NaN, a return ratio that never crosses
unity, or one with a right-half-plane pole or read above its dominant pole, where its sign at DC
is unknown (docent.loop.guarded_phase_margin), is an error with a nonzero exit, never a number.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from docent.errors import MeasureError  # noqa: E402
from docent.loop import guarded_phase_margin, tian_return_ratio  # noqa: E402
from docent.ngspice_io import read_wrdata  # noqa: E402


def main(folder):
    try:
        dm = read_wrdata(os.path.join(folder, "stab_dm.txt"), 4, complex_values=True)
        pm_dm, fu_dm = guarded_phase_margin(dm.scale, tian_return_ratio(*dm.vectors))
    except (MeasureError, OSError) as error:
        sys.exit(f"stab_post: differential loop: {error}")
    try:
        cm = read_wrdata(os.path.join(folder, "stab_cm.txt"), 1, complex_values=True)
        pm_cm, fu_cm = guarded_phase_margin(cm.scale, cm.vectors[0])
    except (MeasureError, OSError) as error:
        sys.exit(f"stab_post: common-mode loop: {error}")
    print(f"pm_dm_deg = {pm_dm:.3f}")
    print(f"fu_dm_khz = {fu_dm / 1e3:.3f}")
    print(f"pm_cm_deg = {pm_cm:.3f}")
    print(f"fu_cm_khz = {fu_cm / 1e3:.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
