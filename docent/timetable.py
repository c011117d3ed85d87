"""Wall and cpu time of each bench in a signoff run, read from its run folders.

python3 -m docent.timetable build/signoff/docent_gain prints, for every bench (and every bench that
a planted fault reran), the number of runs, their summed wall time, their summed cpu time, cpu over
wall, and the longest run. A run's wall time is the span from the first file written in its
folder (its deck, when signoff starts it) to the last. Its cpu time is what the run wrote to
cpu.txt: each ngspice run of a plain deck appends "ngspice SECONDS" (bench/cpu.sh, its user and
system time from /proc), and a command bench appends "bench SECONDS", its own and its children's
(docent.deck.record_cpu), which then stands for the whole run. A run without a readable cpu time
makes the table fail.
"""
import sys
from pathlib import Path

from .errors import MeasureError


def run_seconds(folder):
    stamps = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise MeasureError(f"{folder}: fewer than two files, so no time can be read")
    return max(stamps) - min(stamps)


def cpu_seconds(folder):
    path = Path(folder) / "cpu.txt"
    if not path.is_file():
        raise MeasureError(f"{folder}: no cpu.txt, so the run's cpu time is unknown")
    decks, bench = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if len(words) != 2 or words[0] not in ("ngspice", "bench"):
                raise ValueError
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not 'ngspice|bench SECONDS': {line!r}") from None
        if words[0] == "bench":
            bench = value
        else:
            decks.append(value)
    if bench is None and not decks:
        raise MeasureError(f"{path}: no cpu time in it")
    return bench if bench is not None else sum(decks)


def bench_folders(root):
    """(label, bench folder) for spec/BENCH under root, and faults/NAME/run/spec/BENCH of each planted
    fault that reran a row."""
    root = Path(root)
    spec = root / "spec"
    if not spec.is_dir():
        raise MeasureError(f"{root}: no spec folder, so no bench ran there")
    found = [(bench.name, bench) for bench in spec.iterdir() if bench.is_dir()]
    for fault_spec in sorted((root / "faults").glob("*/run/spec")):
        found += [(f"{bench.name} (fault {fault_spec.parent.parent.name})", bench)
                  for bench in fault_spec.iterdir() if bench.is_dir()]
    return sorted(found)


def table(root):
    rows = []
    for name, bench in bench_folders(root):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            raise MeasureError(f"{bench}: no run folder")
        walls = [run_seconds(run) for run in runs]
        cpus = [cpu_seconds(run) for run in runs]
        longest = max(range(len(runs)), key=lambda k: cpus[k])
        rows.append((name, len(runs), sum(walls), sum(cpus), cpus[longest], runs[longest].name))
    if not rows:
        raise MeasureError(f"{root}: no bench folder")
    return rows


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m docent.timetable SIGNOFF_FOLDER")
    try:
        rows = table(argv[0])
    except MeasureError as error:
        sys.exit(f"timetable: {error}")
    print("| bench | runs | wall, s | cpu, s | cpu/wall | longest run, cpu s | longest |")
    print("|---|---|---|---|---|---|---|")
    for name, count, wall, cpu, longest, where in sorted(rows, key=lambda row: -row[3]):
        print(f"| {name} | {count} | {wall:.0f} | {cpu:.0f} | {cpu / max(wall, 1e-9):.2f} | {longest:.0f} | {where} |")
    wall = sum(row[2] for row in rows)
    cpu = sum(row[3] for row in rows)
    print(f"| all | {sum(row[1] for row in rows)} | {wall:.0f} | {cpu:.0f} | {cpu / max(wall, 1e-9):.2f} | "
          f"{max(row[4] for row in rows):.0f} | |")
    print(f"cpu time of the benches: {cpu / 60:.1f} min")


if __name__ == "__main__":
    main(sys.argv[1:])
