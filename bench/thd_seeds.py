"""python3 bench/thd_seeds.py FOLDER COUNT: thd_db of the thd bench on each mismatch sample.

FOLDER is the thd bench's folder of a `signoff sim ... thd --samples COUNT` run, which holds one
folder for each sample (tt_sample_N) beside the plain run. Each sample must have run with the
kit's mismatch switched on and its own seed, and its post script must have printed thd_db;
otherwise nothing is printed and the exit status is 1.
"""
import re
import sys
from pathlib import Path


class Unread(Exception):
    pass


def number(text, pattern, where):
    found = set(re.findall(pattern, text, re.M))
    if len(found) != 1:
        raise Unread(f"{where}: {len(found)} different values of {pattern!r}")
    return found.pop()


def sample(folder):
    deck = (folder / "run.sp").read_text()
    if number(deck, r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", folder / "run.sp") != "1":
        raise Unread(f"{folder}: ran without mismatch")
    seed = int(number(deck, r"^\.option\s+seed\s*=\s*(\d+)", folder / "run.sp"))
    thd = float(number((folder / "post.log").read_text(), r"^thd_db\s*=\s*(\S+)\s*$", folder / "post.log"))
    return seed, thd


def plain(folder):
    deck = (folder / "run.sp").read_text()
    if number(deck, r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", folder / "run.sp") != "0":
        raise Unread(f"{folder}: the plain run has mismatch")
    return float(number((folder / "post.log").read_text(), r"^thd_db\s*=\s*(\S+)\s*$", folder / "post.log"))


def main(argv):
    folder, count = Path(argv[0]), int(argv[1])
    try:
        samples = [sample(path) for path in sorted(folder.glob("*_sample_*"))]
        seeds = [seed for seed, _ in samples]
        if len(samples) != count or len(set(seeds)) != count:
            raise Unread(f"{folder}: {len(samples)} samples with {len(set(seeds))} seeds, not {count}")
        reference = [plain(path) for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name]
    except (Unread, OSError, ValueError) as error:
        print(f"thd_seeds: {error}", file=sys.stderr)
        return 1
    for seed, thd in sorted(samples):
        print(f"thd_db seed {seed} = {thd:.3f}")
    for thd in reference:
        print(f"thd_db without mismatch = {thd:.3f}")
    print(f"thd_db worst of {count} seeds = {max(thd for _, thd in samples):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
