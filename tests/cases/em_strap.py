# Metal3 to Metal4 strap for the current check

from pathlib import Path

import klayout.db as db

METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL3_LABEL = (30, 25)

# Strap geometry in um
WIDTH = 4.0
METAL3_SPAN = (0.0, 20.0)
METAL4_SPAN = (17.0, 40.0)
VIA_CENTRE = (18.5, 0.0)
VIA_SIZE = 0.19
VIA_PITCH = 0.5

PATH_POINTS = [("metal3", 1.0, 0.0), ("metal3", 18.5, 0.0),
               ("metal4", 18.5, 0.0), ("metal4", 39.0, 0.0)]


def write_strap(folder, label="vdd", net="vdd", cuts=4, neck=None, current=2.0, budget="3",
                points=None, path_text=None):
    """Write strap.gds and strap_paths.txt into folder and return both paths.

    cuts is the side of the square Via3 array (0 leaves it out), and neck=(width, length)
    narrows the Metal3 strap around x = 10 um.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strap")

    def draw(layer, box):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    # Draw the two straps, with an optional neck in Metal3
    half = WIDTH / 2
    if neck is None:
        draw(METAL3, (METAL3_SPAN[0], -half, METAL3_SPAN[1], half))
    else:
        neck_width, neck_length = neck
        middle = sum(METAL3_SPAN) / 2
        draw(METAL3, (METAL3_SPAN[0], -half, middle - neck_length / 2, half))
        draw(METAL3, (middle - neck_length / 2, -neck_width / 2,
                      middle + neck_length / 2, neck_width / 2))
        draw(METAL3, (middle + neck_length / 2, -half, METAL3_SPAN[1], half))
    draw(METAL4, (METAL4_SPAN[0], -half, METAL4_SPAN[1], half))

    # Place the Via3 array on the overlap
    for row in range(cuts):
        for column in range(cuts):
            x = VIA_CENTRE[0] + (column - (cuts - 1) / 2) * VIA_PITCH
            y = VIA_CENTRE[1] + (row - (cuts - 1) / 2) * VIA_PITCH
            draw(VIA3, (x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2))

    # Label the strap
    if label:
        top.shapes(layout.layer(*METAL3_LABEL)).insert(db.DText(label, 2.0, 0.0))

    folder = Path(folder)
    gds = folder / "strap.gds"
    layout.write(str(gds))

    # Write the path file
    if path_text is None:
        lines = ["# strap from the Metal3 end to the Metal4 end",
                 f"path strap {net} {current:g} {budget}"]
        lines += [f"point {layer} {x:g} {y:g}" for layer, x, y in points or PATH_POINTS]
        path_text = "\n".join(lines) + "\n"
    paths = folder / "strap_paths.txt"
    paths.write_text(path_text)
    return gds, paths
