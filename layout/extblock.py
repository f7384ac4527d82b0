"""Adds EXTBlock (111/0) over the pSD of every rppd in a GDS from Magic, which leaves it out."""
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(14, 0)
    extblock = layout.layer(111, 0)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        region = db.Region(cell.begin_shapes_rec(psd)).merged()
        if region.is_empty():
            sys.exit(f"{path}: {cell.name} has no pSD")
        cell.shapes(extblock).insert(region)
        count += 1
    if count == 0:
        sys.exit(f"{path}: no rppd cell found")
    layout.write(path)
    print(f"{path}: EXTBlock added to {count} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
