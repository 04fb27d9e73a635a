"""Add EXTBlock over every rppd in a GDS written by Magic."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"error: {source} has {len(tops)} top cells, expected one")
    top = tops[0]

    # Find each resistor's poly, heads included
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    resistors = poly.interacting(body.sized(1)) + body
    if body.is_empty():
        print(f"extblock: {top.name} holds no rppd")

    # Grow it and merge into the top cell
    grow = int(round(GROW_UM / layout.dbu))
    block = resistors.sized(grow).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)
    print(f"extblock: {body.count()} resistor bodies, {block.count()} EXTBlock shapes in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    main(sys.argv[1], sys.argv[2])
