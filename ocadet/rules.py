"""Our own measure of two SG13G2 layout rules, LU.b and the wide-metal spacings, on a flat GDS."""

import heapq
import os
import sys
from typing import NamedTuple

import klayout.db as db
import numpy as np

# drawing layers, from the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 Layout Rules, section 7.2
LU_B_UM = 20.0


class WideRule(NamedTuple):
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


# SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25
WIDE_RULES = (
    [WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22), WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60)]
    + [WideRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
    + [WideRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)]
    + [WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]
)

# A neighbour counts as beside a wide line when its gap is under the rule's
# spacing plus this reach. Farther ones would only add margins above 2 um.
REACH_UM = 2.0

# LU.b search
TOLERANCE_UM = 1e-4
MAX_PIECES = 200_000


class RuleError(Exception):
    pass


class Farthest(NamedTuple):
    """An N+ region's point farthest from every substrate tie, in um."""
    distance_um: float
    x_um: float
    y_um: float


class Case(NamedTuple):
    """A side of a wide line facing a neighbour, in um; the gap box lies between the two edges."""
    rule: str
    layer: str
    spacing_um: float
    run_um: float
    required_um: float
    box_um: tuple

    @property
    def margin_um(self):
        return round(self.spacing_um - self.required_um, 6)


# layout

def read_layout(path, top_name=None):
    """The layout and its top cell, flattened."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, so one must be named")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} holds no shapes")

    top.flatten(True)
    return layout, top


def shapes_on(layout, top, layer):
    """The merged shapes of one drawing layer, in database units."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.shapes(index))
    region.merge()
    return region


def outside_well(layout, top, region):
    """The part of a region in the p-well, which the kit takes as everything but NWell and PWell:block."""
    return region - shapes_on(layout, top, NWELL) - shapes_on(layout, top, PWELL_BLOCK)


def n_plus(layout, top):
    """N+ active outside a well: Activ with no pSD or nSD:block over it."""
    activ = shapes_on(layout, top, ACTIV)
    not_n = shapes_on(layout, top, PSD) + shapes_on(layout, top, NSD_BLOCK)
    return outside_well(layout, top, activ - not_n)


def substrate_ties(layout, top):
    """P+ active outside a well, which ties the substrate."""
    activ = shapes_on(layout, top, ACTIV)
    return outside_well(layout, top, activ & shapes_on(layout, top, PSD))


# LU.b

def to_um(points, dbu):
    return np.array([(point.x * dbu, point.y * dbu) for point in points], dtype=float)


def tie_segments(ties, dbu):
    """Every edge of the ties as rows of x1, y1, x2, y2 in um."""
    rows = [(edge.x1, edge.y1, edge.x2, edge.y2) for edge in ties.edges().each()]
    return np.array(rows, dtype=float) * dbu


def distances_to_segments(points, segments):
    """Distance from each point (rows) to each segment (columns)."""
    start = segments[:, :2]
    direction = segments[:, 2:] - start
    offset = points[:, None, :] - start[None, :, :]
    along = np.sum(offset * direction, axis=2) / np.sum(direction * direction, axis=1)
    along = np.clip(along, 0.0, 1.0)
    nearest = start[None, :, :] + along[:, :, None] * direction[None, :, :]
    return np.hypot(*(points[:, None, :] - nearest).transpose(2, 0, 1))


def halves(piece):
    """A convex piece cut in two across its longer side."""
    axis = 0 if np.ptp(piece[:, 0]) >= np.ptp(piece[:, 1]) else 1
    middle = (piece[:, axis].min() + piece[:, axis].max()) / 2
    below, above = [], []
    for index in range(len(piece)):
        point, following = piece[index], piece[(index + 1) % len(piece)]
        if point[axis] <= middle:
            below.append(point)
        if point[axis] >= middle:
            above.append(point)
        if (point[axis] - middle) * (following[axis] - middle) < 0:
            cross = point + (middle - point[axis]) / (following[axis] - point[axis]) * (following - point)
            below.append(cross)
            above.append(cross)
    return [np.array(side) for side in (below, above) if len(side) >= 3]


def farthest_from_ties(pieces, segments):
    """The point of a polygon (as convex pieces) farthest from its nearest tie, by branch and bound.

    The distance to one tie edge is convex, so over a convex piece it peaks at
    a vertex. The smallest of those peaks over all tie edges bounds the piece
    from above, and its vertices bound it from below. We cut the piece with the
    highest bound until no bound exceeds the best vertex by TOLERANCE_UM.
    """
    best = (-1.0, 0.0, 0.0)
    queue = []
    count = 0

    def visit(piece):
        nonlocal best, count
        distances = distances_to_segments(piece, segments)
        nearest = distances.min(axis=1)
        corner = int(np.argmax(nearest))
        if nearest[corner] > best[0]:
            best = (float(nearest[corner]), float(piece[corner, 0]), float(piece[corner, 1]))
        bound = float(distances.max(axis=0).min())
        if bound > best[0] + TOLERANCE_UM:
            count += 1
            heapq.heappush(queue, (-bound, count, piece))

    for piece in pieces:
        visit(piece)
    while queue:
        bound, _, piece = heapq.heappop(queue)
        if -bound <= best[0] + TOLERANCE_UM:
            break
        if count > MAX_PIECES:
            raise RuleError(f"LU.b search near ({best[1]:.3f}, {best[2]:.3f}) did not settle in {MAX_PIECES} pieces")
        for half in halves(piece):
            visit(half)
    return Farthest(*best)


def lu_b(nplus, ties, dbu):
    """Every N+ region with its point farthest from the nearest substrate tie."""
    if nplus.is_empty():
        raise RuleError("no N+ active outside a well, so LU.b has nothing to judge")
    if ties.is_empty():
        raise RuleError("N+ active but no substrate tie, so LU.b is broken everywhere")
    segments = tie_segments(ties, dbu)
    regions = []
    for polygon in nplus.each():
        pieces = [to_um(list(trapezoid.each_point()), dbu) for trapezoid in polygon.decompose_trapezoids()]
        regions.append(farthest_from_ties(pieces, segments))
    return regions


# wide metal

class Side(NamedTuple):
    """A Manhattan edge: its line, its span along the line and the side its metal faces away from."""
    horizontal: bool
    position: int
    start: int
    end: int
    outward: int


def sides_of(edges, layer):
    rows = []
    for edge in edges.each():
        if edge.y1 == edge.y2:
            rows.append(Side(True, edge.y1, min(edge.x1, edge.x2), max(edge.x1, edge.x2), 1 if edge.x2 > edge.x1 else -1))
        elif edge.x1 == edge.x2:
            rows.append(Side(False, edge.x1, min(edge.y1, edge.y2), max(edge.y1, edge.y2), -1 if edge.y2 > edge.y1 else 1))
        else:
            raise RuleError(f"{layer} has an edge at an angle, {edge}, and only Manhattan metal is measured")
    return rows


def wide_parts(shapes, width):
    """The parts of the shapes wider than width: where a square that wide fits, grown back."""
    half = width // 2
    return shapes.sized(-half).sized(half)


def spacing(side, others):
    """Gap from a side to each other edge along the side's outward normal."""
    return (others.position - side.position) * side.outward


def parallel_run(side, others):
    """Length over which a side and each other edge overlap."""
    return np.minimum(side.end, others.end) - np.maximum(side.start, others.start)


def facing(side, others):
    """The other edges parallel to a side, with their metal on the far side of the gap."""
    return (others.horizontal == side.horizontal) & (others.outward == -side.outward) & (spacing(side, others) > 0)


def wide_metal(shapes, rule, dbu, exclude=None):
    """Every wide-line case of one rule on one layer's shapes.

    A case is an edge of a part wider than the rule's width, facing a metal
    edge of the same layer over a parallel run above the rule's run, with a gap
    under the rule's spacing plus REACH_UM. As in the kit's deck, the wide part
    keeps its own edges where narrow metal joins it, so a small bump does not
    cut the run in two. Metal between the two edges is not looked at, because
    a shield over the whole run is itself the nearer case. A pair of wide lines
    is found from both lines and counted once.
    """
    width = round(rule.width_um / dbu)
    run = round(rule.run_um / dbu)
    required = round(rule.space_um / dbu)
    reach = required + round(REACH_UM / dbu)

    wide = wide_parts(shapes if exclude is None else shapes - exclude, width)
    wide_sides = sides_of(wide.edges(), rule.layer)
    edges = sides_of(shapes.edges(), rule.layer)
    if not wide_sides:
        return []
    others = Side(*(np.array(column) for column in zip(*edges)))

    cases = {}
    for side in wide_sides:
        gaps = spacing(side, others)
        runs = parallel_run(side, others)
        near = facing(side, others) & (gaps < reach) & (runs > run)
        for index in np.flatnonzero(near):
            start = max(side.start, int(others.start[index]))
            end = min(side.end, int(others.end[index]))
            low, high = sorted((side.position, int(others.position[index])))
            box = (start, low, end, high) if side.horizontal else (low, start, high, end)
            cases[box] = Case(rule.name, rule.layer, int(gaps[index]) * dbu, int(runs[index]) * dbu,
                              rule.space_um, tuple(round(value * dbu, 6) for value in box))
    return sorted(cases.values(), key=lambda case: (case.margin_um, case.box_um))


# rules

def measure(path, top_name=None):
    """The N+ regions and the wide-line cases of a layout."""
    layout, top = read_layout(path, top_name)
    dbu = layout.dbu

    regions = lu_b(n_plus(layout, top), substrate_ties(layout, top), dbu)

    metals = {name: shapes_on(layout, top, layer) for name, layer in METALS.items()}
    if all(shapes.is_empty() for shapes in metals.values()):
        raise RuleError(f"{path}: no shapes on {', '.join(METALS)}")
    inductor = shapes_on(layout, top, IND)
    cases = []
    for rule in WIDE_RULES:
        exclude = inductor if rule.layer == "TopMetal2" else None
        cases += wide_metal(metals[rule.layer], rule, dbu, exclude)
    return regions, cases


def worst_region(regions):
    return max(regions, key=lambda region: (region.distance_um, region.x_um, region.y_um))


def worst_case(cases):
    return min(cases, key=lambda case: (case.margin_um, case.layer, case.box_um))


def report(regions, cases):
    """The printed lines.

    | Figure | Meaning |
    |---|---|
    | lu_b_regions | merged N+ regions outside a well (see n_plus) |
    | lu_b_worst_um | largest distance from any point of those regions to the nearest substrate tie |
    | lu_b_violations | regions with a point more than 20 um from every tie |
    | wide_metal_cases | wide-line cases over every rule and layer (see wide_metal) |
    | wide_metal_worst_margin_um | smallest gap minus required spacing over those cases, negative when broken |
    | wide_metal_violations | cases whose gap is under the required spacing |

    The place of each worst case follows on a line of words. With no
    wide-line case the margin is left out and a line says why, so a row that
    needs it fails.
    """
    worst = worst_region(regions)
    lines = [
        f"lu_b_regions = {len(regions)}",
        f"lu_b_worst_um = {worst.distance_um:.3f}",
        f"lu_b_violations = {sum(region.distance_um > LU_B_UM for region in regions)}",
        f"worst LU.b point at ({worst.x_um:.3f}, {worst.y_um:.3f}) um, {worst.distance_um:.3f} um from the nearest substrate tie",
        f"wide_metal_cases = {len(cases)}",
    ]
    if not cases:
        lines += ["wide_metal_violations = 0",
                  f"no wide line has a neighbour closer than its spacing plus {REACH_UM:g} um, so no wide-metal margin is printed"]
        return lines

    case = worst_case(cases)
    x0, y0, x1, y1 = case.box_um
    lines += [
        f"wide_metal_worst_margin_um = {case.margin_um:.3f}",
        f"wide_metal_violations = {sum(each.margin_um < 0 for each in cases)}",
        f"worst wide metal {case.rule} on {case.layer}, a {case.spacing_um:.3f} um gap over {case.run_um:.3f} um"
        f" against {case.required_um:.2f} um, between ({x0:.3f}, {y0:.3f}) and ({x1:.3f}, {y1:.3f}) um",
    ]
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m ocadet.rules GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        regions, cases = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(regions, cases)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
