# ----------------------------------------------------------------------------
# layout/chivra_layout.py : Chivra core layout on sky130A
# ----------------------------------------------------------------------------
"""Usage: python3 layout/chivra_layout.py [OUTDIR] [CELL ...]

Writes OUTDIR/CELL.gds for each drawn cell (default: build/gds, every cell).
The top cell's file, chivra.gds, holds the four blocks too, and
chivra_supply.csv beside it lists every supply strap and via stack with its
current and rating.
"""
import csv
import sys
from pathlib import Path

import gdstk

import chivra_bias
import chivra_buffer
import chivra_core
import chivra_stage1
import chivra_stage2

LEAVES = {"chivra_stage1": chivra_stage1, "chivra_stage2": chivra_stage2,
          "chivra_buffer": chivra_buffer, "chivra_bias": chivra_bias}


def main(argv):
    folder = Path(argv[0] if argv else "build/gds")
    names = argv[1:] or list(LEAVES) + ["chivra"]
    folder.mkdir(parents=True, exist_ok=True)

    # leaves, and the points in them that the supply network lands on
    leaves, anchors = {}, {}
    for name, module in LEAVES.items():
        leaves[name], found = module.draw()
        anchors.update(found)

    for name in names:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        if name == "chivra":
            library.add(chivra_core.draw(leaves, anchors), *leaves.values())
        else:
            library.add(leaves[name])
        library.write_gds(folder / f"{name}.gds")
        print(f"wrote {folder / name}.gds")
        if name == "chivra":
            with open(folder / "chivra_supply.csv", "w", newline="") as table:
                writer = csv.writer(table)
                writer.writerow(["segment", "layer", "width_or_cuts", "current_ma", "rating_ma"])
                for segment, layer, size, current, rating in chivra_core.supply_rows():
                    writer.writerow([segment, layer, size, f"{current:.3f}", f"{rating:.3f}"])


if __name__ == "__main__":
    main(sys.argv[1:])
