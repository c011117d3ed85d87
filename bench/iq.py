"""iq: quiescent current at the corner over its typical value (row quiescent_ratio).

The figure is the supply_current figure (bench/supply.sp: mean supply current, inputs at common
mode, over a settled window of a transient from power-up, the larger of codes 0 and 5) at the
corner, over the same figure at tt, 1.8 V, 27 C; both simulated here, in this one run. The deck
of each is bench/supply.sp itself under the corner's header and under the typical one. Where the
two decks are the same circuit and models (the corner is tt, 1.8 V, 27 C), one simulation serves
both.
Prints idd_corner_ua, idd_tt_ua, iq_ratio and typical_runs (0 where one simulation served both);
exits non-zero if either simulation fails, or if either power-up did not end at its live
operating point (supply_live = 0 in the supply deck, which then prints no idd_ua).
"""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from docent.deck import bench_body, deck, header_text, need_env, record_cpu, same_circuit, typical_header  # noqa: E402
from docent.errors import MeasureError  # noqa: E402
from docent.ngspice_io import read_measures  # noqa: E402


def supply_deck(name, header):
    text = deck(f"iq: supply current, {name}", header, bench_body("supply.sp"))
    if ".control\n" not in text:
        raise MeasureError("bench/supply.sp has no .control block")
    # a command bench misses the configuration's spice init, so one thread is set here
    return text.replace(".control\n", ".control\nset num_threads=1\n", 1)


def supply_current(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=3600)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited {done.returncode} on {path}")
    for line in (done.stdout + done.stderr).splitlines():
        if line.lstrip().lower().startswith(("error", "fatal")):
            raise MeasureError(f"ngspice on {path}: {line.strip()}")
    # a failed op falls back to a transient op, which may rest in a dead state and so is no live reference
    if "transient op" in (done.stdout + done.stderr).lower():
        raise MeasureError(f"the operating point of {path} fell back to a transient op")
    if read_measures(done.stdout, ["supply_live"])["supply_live"] != 1:
        raise MeasureError(f"the power-up of {path} did not end at its live operating point (supply_live = 0)")
    return read_measures(done.stdout, ["idd_ua"])["idd_ua"]


def main():
    try:
        folder = need_env("SIGNOFF_DIR")
        corner_deck = supply_deck("corner", header_text())
        typical_deck = supply_deck("typical", typical_header())
        corner = supply_current(folder, "corner", corner_deck)
        typical_runs = 0 if same_circuit(corner_deck, typical_deck) else 1
        typical = supply_current(folder, "typical", typical_deck) if typical_runs else corner
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"iq: {error}")
    print(f"idd_corner_ua = {corner:.4f}")
    print(f"idd_tt_ua = {typical:.4f}")
    print(f"iq_ratio = {corner / typical:.5f}")
    print(f"typical_runs = {typical_runs}")
    record_cpu(folder)


if __name__ == "__main__":
    main()
