"""Write the GDS of every drawn leaf to build/gds/{cell}.gds."""

import sys
from pathlib import Path

import gdstk

import vn_capbank
import vn_comp
import vn_ota
import vn_sc

LEAVES = [vn_comp, vn_capbank, vn_ota, vn_sc]


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for leaf in LEAVES:
        cell = leaf.draw()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = out / f"{cell.name}.gds"
        library.write_gds(path)
        print(f"{path}: {cell.bounding_box()[1][0] - cell.bounding_box()[0][0]:.2f} x "
              f"{cell.bounding_box()[1][1] - cell.bounding_box()[0][1]:.2f} um")


if __name__ == "__main__":
    main()
