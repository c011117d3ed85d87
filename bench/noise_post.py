"""Post script of the noise bench: the five largest contributors at 1 kHz, input-referred.

On norton's extraction the devices are numbered, so each is named after its schematic device
(docent.noise.extracted_names), from the schematic files that the configuration lists for norton.
"""
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from docent.errors import MeasureError  # noqa: E402
from docent.noise import extracted_names, largest, parse_subckts  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CORE = "norton"


def schematic_files():
    with open(os.path.join(ROOT, "signoff", "docent_gain.toml"), "rb") as handle:
        config = tomllib.load(handle)
    for cell in config.get("cell", []):
        if cell.get("name") == CORE:
            return [os.path.join(ROOT, path) for path in cell["schematic"]]
    raise MeasureError(f"the configuration lists no cell {CORE}")


def names_for(folder):
    """Schematic names of the extracted devices, or None when the run simulated the schematic."""
    with open(os.path.join(folder, "cells.spice")) as handle:
        cells = parse_subckts(handle.read())
    if CORE not in cells:
        raise MeasureError(f"cells.spice has no subcircuit {CORE}")
    devices = cells[CORE][1]
    if not all(name[1:].isdigit() for name, _, _ in devices):
        return None
    text = "\n".join(open(path).read() for path in schematic_files())
    return extracted_names(cells, parse_subckts(text), CORE)


def main(folder):
    try:
        names = names_for(folder)
        with open(os.path.join(folder, "noise_contrib.txt")) as listing:
            ranked = largest(listing.read(), names=names)
    except (MeasureError, OSError) as error:
        sys.exit(f"noise_post: {error}")
    view = "extraction, devices named by their schematic instances" if names else "schematic"
    print(f"largest noise contributors at 1 kHz, referred to the input (nV/rtHz, share of power; {view}):")
    for rank, (path, density, share) in enumerate(ranked, 1):
        print(f"contributor {rank}: {path}  {density:.2f}  {100 * share:.1f} %")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
