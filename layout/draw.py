"""Draws every laid-out cell into build/gds, each device sized from the cell's schematic."""

import pathlib
import sys

import comparator
import ota
import refcore
import timing

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = {"timing": timing.draw, "ota": ota.draw, "comparator": comparator.draw, "refcore": refcore.draw}

if __name__ == "__main__":
    chosen = sys.argv[1:] or list(CELLS)
    for name in chosen:
        output = ROOT / "build" / "gds" / f"{name}.gds"
        CELLS[name]().save(output)
        print(f"wrote {output.relative_to(ROOT)}", file=sys.stderr)
