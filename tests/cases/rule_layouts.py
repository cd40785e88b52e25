"""Small layouts with known LU.b distances and wide-metal gaps, drawn with klayout.db."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def box(layer, x0, y0, x1, y1):
    return (layer, (x0, y0, x1, y1))


def tie(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1), box(PSD, x0, y0, x1, y1)]


def n_active(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1)]


def line_pair(layer, x, y, width, length, gap, other_width, other_length=None, other_x=None):
    """A line along x with a neighbour above it at the given gap."""
    other_length = length if other_length is None else other_length
    other_x = x if other_x is None else other_x
    top = y + width + gap
    return [box(layer, x, y, x + length, y + width),
            box(layer, other_x, top, other_x + other_length, top + other_width)]


# parts that keep the other rule quiet

def quiet_lu(x=-50, y=-50):
    """N+ beside a tie, 1 um at most from it."""
    return tie(x, y, x + 1, y + 1) + n_active(x + 1, y, x + 2, y + 1)


def quiet_metal(x=-50, y=-60):
    """A narrow Metal1 line alone."""
    return [box(METAL1, x, y, x + 5, y + 0.2)]


# LU.b

def lu_holds():
    """Far end of the N+ 15 um from a tie in a subcell; N+ in a well 60 um away."""
    return n_active(12, 0, 17, 2) + n_active(60, 0, 64, 2) + [box(NWELL, 59, -1, 65, 3)] + quiet_metal()


def lu_holds_subcell():
    """The tie of lu_holds, drawn 10 um to the left in a cell placed 10 um to the right."""
    return tie(-10, 0, -8, 2)


def lu_breaks():
    """N+ from 5 to 25 um from the only tie, and p+ in a well beside its far end."""
    return (tie(0, 0, 2, 2) + n_active(7, 0, 27, 2)
            + tie(28, 0, 30, 2) + [box(NWELL, 27.5, -1, 31, 3)] + quiet_metal())


def lu_between_ties():
    """N+ between two ties 30 um apart, so its worst point is in the middle at 15 um."""
    return tie(-2, 0, 0, 2) + tie(30, 0, 32, 2) + n_active(5, 0, 25, 2) + quiet_metal()


def lu_diagonal():
    """N+ diagonal from a tie, far corner at (11, 11) from (1, 1): 14.142 um."""
    return tie(0, 0, 1, 1) + n_active(10, 10, 11, 11) + quiet_metal()


def lu_two_regions(swap):
    """Two N+ regions 12 and 23 um from their own ties."""
    near = tie(0, 0, 2, 2) + n_active(4, 0, 14, 2)
    far = tie(0, 100, 2, 102) + n_active(4, 100, 25, 102)
    first, second = (far, near) if swap else (near, far)
    return first + second + quiet_metal()


def lu_no_tie():
    return n_active(0, 0, 5, 2) + quiet_metal()


def lu_no_n_plus():
    return tie(0, 0, 2, 2) + [box(ACTIV, 5, 0, 7, 2), box(NSD_BLOCK, 5, 0, 7, 2)] + quiet_metal()


# wide metal

def metal1_pair(gap):
    """A 0.5 um Metal1 line with a 0.2 um neighbour over 5 um."""
    return line_pair(METAL1, 0, 0, 0.5, 5, gap, 0.2) + quiet_lu()


def metal1_narrow(width):
    """Two lines of the given width 0.2 um apart, and a wide line 0.25 um from a neighbour."""
    return (line_pair(METAL1, 0, 10, width, 5, 0.2, width) + metal1_pair(0.25))


def metal1_run(run):
    """A wide line with a neighbour at 0.2 um over the given run, and one at 0.25 um over 5 um."""
    return line_pair(METAL1, 0, 10, 0.5, 5, 0.2, 0.2, other_length=run, other_x=2) + metal1_pair(0.25)


def metal1_bump():
    """A wide line with a 0.2 um neighbour over 1.2 um, and a 0.1 um bump of the line below its middle."""
    return (line_pair(METAL1, 0, 0, 0.5, 5, 0.2, 0.2, other_length=1.2, other_x=1.5)
            + [box(METAL1, 2.0, 0.5, 2.2, 0.6)] + quiet_lu())


def metal1_both_wide():
    return line_pair(METAL1, 0, 0, 0.5, 5, 0.2, 0.5) + quiet_lu()


def metal1_notch():
    """A U of 0.5 um arms, 0.2 um apart over 3 um."""
    return [box(METAL1, 0, 0, 1.2, 0.5), box(METAL1, 0, 0.5, 0.5, 3.5), box(METAL1, 0.7, 0.5, 1.2, 3.5)] + quiet_lu()


def metal1_bent():
    return [(METAL1, [(0, 0), (2, 0), (3, 1), (3, 2), (0, 2)])] + quiet_lu()


def metal3_pair(gap, width=0.5):
    return line_pair(METAL3, 0, 0, width, 5, gap, 0.2) + quiet_lu()


def metal1_ten(gap, run):
    """A 12 um wide Metal1 plate with a 1 um neighbour over the given run."""
    return line_pair(METAL1, 0, 0, 12, 20, gap, 1, other_length=run) + quiet_lu()


def topmetal2(gap, run, inductor=False):
    """A 6 um TopMetal2 line, 60 um long, with a 2 um neighbour over the given run."""
    shapes = line_pair(TOPMETAL2, 0, 0, 6, 60, gap, 2, other_length=run) + quiet_lu()
    if inductor:
        shapes.append(box(IND, -1, -1, 61, 7))
    return shapes


def two_layers(swap):
    """Metal1 at 0.25 um (margin 0.03) and Metal3 at 0.23 um (margin -0.01); swap draws Metal3 first and lower."""
    metal1_y, metal3_y = (20, 0) if swap else (0, 20)
    metal1 = line_pair(METAL1, 0, metal1_y, 0.5, 5, 0.25, 0.2)
    metal3 = line_pair(METAL3, 0, metal3_y, 0.5, 5, 0.23, 0.2)
    return (metal3 + metal1 if swap else metal1 + metal3) + quiet_lu()


# files

def insert(layout, cell, shapes):
    for (layer, datatype), corners in shapes:
        if isinstance(corners[0], tuple):
            shape = db.DPolygon([db.DPoint(*point) for point in corners])
        else:
            shape = db.DBox(*corners)
        cell.shapes(layout.layer(layer, datatype)).insert(shape)


def write(path, shapes, top="top", subcell=None, offset=(0, 0)):
    """Draw shapes (layer and box or points, in um) into a GDS, with a subcell placed once at offset."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    insert(layout, cell, shapes)
    if subcell:
        child = layout.create_cell(f"{top}_part")
        insert(layout, child, subcell)
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return Path(path)


def write_empty(path, with_cell=True):
    layout = db.Layout()
    if with_cell:
        layout.create_cell("top")
    layout.write(str(path))
    return Path(path)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/rule_cases")
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "lu_holds.gds", lu_holds(), subcell=lu_holds_subcell(), offset=(10, 0))
    write(folder / "lu_breaks.gds", lu_breaks())
    write(folder / "metal1_breaks.gds", metal1_pair(0.20))
    print(f"wrote {folder}")
