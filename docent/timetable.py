"""Time of each bench in a signoff run, from its run folders.

python3 -m docent.timetable build/signoff/docent_gain prints, for every bench, the number of runs,
their summed time and the longest one. A run's time is the span from the first file written in
its folder (its deck, when signoff starts it) to the last (its log). Runs share the cores, so
the summed time is wall time spent in ngspice, not CPU time; no CPU time is read.
"""
import sys
from pathlib import Path

from .errors import MeasureError


def run_seconds(folder):
    stamps = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise MeasureError(f"{folder}: fewer than two files, so no time can be read")
    return max(stamps) - min(stamps)


def table(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise MeasureError(f"{root}: no spec folder, so no bench ran there")
    rows = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            raise MeasureError(f"{bench}: no run folder")
        times = [run_seconds(run) for run in runs]
        longest = max(range(len(runs)), key=lambda k: times[k])
        rows.append((bench.name, len(runs), sum(times), times[longest], runs[longest].name))
    if not rows:
        raise MeasureError(f"{spec}: no bench folder")
    return rows


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m docent.timetable SIGNOFF_FOLDER")
    try:
        rows = table(argv[0])
    except MeasureError as error:
        sys.exit(f"timetable: {error}")
    print(f"| bench | runs | summed run time, s | longest run, s | longest |")
    print("|---|---|---|---|---|")
    for name, count, total, longest, where in sorted(rows, key=lambda row: -row[2]):
        print(f"| {name} | {count} | {total:.0f} | {longest:.0f} | {where} |")
    print(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.0f} | "
          f"{max(row[3] for row in rows):.0f} | |")


if __name__ == "__main__":
    main(sys.argv[1:])
