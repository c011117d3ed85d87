"""Post script of the noise bench: the five largest contributors at 1 kHz, input-referred."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from docent.errors import MeasureError  # noqa: E402
from docent.noise import largest  # noqa: E402


def main(path):
    try:
        with open(path) as listing:
            ranked = largest(listing.read())
    except (MeasureError, OSError) as error:
        sys.exit(f"noise_post: {error}")
    print("largest noise contributors at 1 kHz, referred to the input (nV/rtHz, share of power):")
    for rank, (path, density, share) in enumerate(ranked, 1):
        print(f"contributor {rank}: {path}  {density:.2f}  {100 * share:.1f} %")


if __name__ == "__main__":
    main(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_contrib.txt"))
