"""The datasheet's gain table of all 36 codes from a signoff run of the ac and fine benches.

python3 -m docent.gain_table build/signoff/docent_gain/spec

Reads gain_err_db (F = 0) from every ac run and gain_err_db_f1..f5 and bw_khz (F = 5) from every
fine run, at codes 0..5 and every corner found, and prints two markdown tables: the worst gain
error of each (G, F) with its corner, and the least F = 5 bandwidth of each G. A missing run,
corner or figure is an error, never an empty cell.
"""
import re
import sys
from pathlib import Path

from docent.errors import MeasureError

CODES = range(6)
FINE = range(6)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(log):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def corners(folder):
    names = set()
    for run in Path(folder).iterdir():
        match = re.fullmatch(r"(\w+?)_code_(\d)(\.0)?", run.name)
        if match:
            names.add(match.group(1))
    if not names:
        raise MeasureError(f"{folder}: no runs")
    return sorted(names)


def run_log(folder, corner, code):
    for name in (f"{corner}_code_{code}", f"{corner}_code_{code}.0"):
        log = Path(folder) / name / "run.log"
        if log.is_file():
            return log
    raise MeasureError(f"{folder}: no run at {corner}, code {code}")


def read(spec):
    spec = Path(spec)
    ac, fine = spec / "ac", spec / "fine"
    names = corners(ac)
    if corners(fine) != names:
        raise MeasureError(f"the ac runs ({', '.join(names)}) and the fine runs ({', '.join(corners(fine))}) differ")
    error, bandwidth = {}, {}
    for corner in names:
        for code in CODES:
            wanted = {0: figures(run_log(ac, corner, code)).get("gain_err_db")}
            found = figures(run_log(fine, corner, code))
            for fine_code in FINE[1:]:
                wanted[fine_code] = found.get(f"gain_err_db_f{fine_code}")
            wanted["bw"] = found.get("bw_khz")
            for key, value in wanted.items():
                if value is None:
                    raise MeasureError(f"{corner}, code {code}: no figure for {key}")
            for fine_code in FINE:
                error.setdefault((code, fine_code), []).append((wanted[fine_code], corner))
            bandwidth.setdefault(code, []).append((wanted["bw"], corner))
    return names, error, bandwidth


def tables(names, error, bandwidth):
    lines = ["| G \\ F | " + " | ".join(f"+{f} dB" for f in FINE) + " |", "|---" * (len(FINE) + 1) + "|"]
    for code in CODES:
        cells = []
        for fine_code in FINE:
            value, corner = max(error[(code, fine_code)])
            cells.append(f"{value:.3f} ({corner})")
        lines.append(f"| {code} (x{2 ** code}) | " + " | ".join(cells) + " |")
    lines += ["", "| G | least bandwidth at +5 dB, kHz | where |", "|---|---|---|"]
    for code in CODES:
        value, corner = min(bandwidth[code])
        lines.append(f"| {code} (x{2 ** code}) | {value:.1f} | {corner} |")
    lines.append("")
    lines.append(f"Corners read: {', '.join(names)}.")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m docent.gain_table SPEC_FOLDER")
    try:
        print(tables(*read(argv[1])))
    except (MeasureError, OSError) as error:
        sys.exit(f"gain_table: {error}")


if __name__ == "__main__":
    main(sys.argv)
