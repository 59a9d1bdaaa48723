import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from hopline import gds

# GDS numbers from the kit's layer map, klayout/tech/sg13g2.lyp
LAYER = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


LATCHUP_RULE = "LU.b"
LATCHUP_REACH_UM = 20.0
# The reach around a tie is the tie grown by a polygon inscribed in the circle. With this many corners it falls
# short of the circle by under 0.1 nm before its corners snap to the 1 nm grid, and is exact along the axes.
DISK_CORNERS = 1024


@dataclass(frozen=True)
class WideSpace:
    rule: str
    layer: str
    space_um: float
    width_um: float
    run_um: float


# the design-rule manual's M1.e, M1.f, Mn.e, Mn.f and TM2.bR
WIDE_SPACES = [
    WideSpace("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideSpace("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(WideSpace(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)),
    *(WideSpace(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)),
    WideSpace("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

RULES = [LATCHUP_RULE] + [rule.rule for rule in WIDE_SPACES]


@dataclass(frozen=True)
class Violation:
    rule: str
    x_um: float
    y_um: float
    # how far past its limit, in um, so that the worst of a rule comes first
    excess_um: float
    what: str

    def line(self):
        return f"{self.rule} at ({self.x_um:.3f}, {self.y_um:.3f}) um, {self.what}"


def region(top, name):
    index = top.layout().find_layer(*LAYER[name])
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def check(top):
    found = latchup(top)
    for rule in WIDE_SPACES:
        found += wide_spaces(top, rule)
    order = {rule: at for at, rule in enumerate(RULES)}
    return sorted(found, key=lambda violation: (order[violation.rule], -violation.excess_um, violation.x_um,
                                                 violation.y_um))


def latchup(top):
    # N+ Activ and the PWell as the design-rule manual derives them (5.11 nSD:block, the layer table's PWell) and
    # as the kit's deck does (layers "nactiv", "pwell"). The ties must hold a contact, which the kit's deck does
    # not ask, and every part of N+ must lie within reach, where the deck passes an N+ shape that reaches in at
    # all.
    dbu = top.layout().dbu
    activ, psd = region(top, "Activ"), region(top, "pSD")
    pwell = db.Region(top.bbox()) - region(top, "NWell") - region(top, "PWell.block")
    nplus = (activ - psd - region(top, "nSD.block")) & pwell
    ties = (activ & psd & pwell).overlapping(region(top, "Cont"))
    ties.merge()

    beyond = nplus - reach(ties, round(LATCHUP_REACH_UM / dbu))

    # farthest corner of each part beyond
    tie_polygons = list(ties.each())
    found = []
    for part in beyond.each():
        if not tie_polygons:
            centre = part.bbox().center()
            found.append(Violation(LATCHUP_RULE, centre.x * dbu, centre.y * dbu, math.inf,
                                   f"N+ with no contacted substrate tie in {top.name}"))
            continue
        corners = list(part.each_point_hull())
        for hole in range(part.holes()):
            corners += list(part.each_point_hole(hole))
        distance, corner = max((distance_to(corner, tie_polygons), corner) for corner in corners)
        far_um = distance * dbu
        found.append(Violation(LATCHUP_RULE, corner.x * dbu, corner.y * dbu, far_um - LATCHUP_REACH_UM,
                               f"N+ {far_um:.3f} um from the nearest substrate tie, max {LATCHUP_REACH_UM:g} um"))
    return found


def reach(ties, radius):
    """The points within radius of ties, in dbu. A box grows by two crossed boxes and a disk on each corner."""
    # A Minkowski sum of a whole guard ring takes seconds, of its convex parts milliseconds.
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_CORNERS)),
                                round(radius * math.sin(2 * math.pi * k / DISK_CORNERS))) for k in range(DISK_CORNERS)])
    grown = db.Region()
    for part in ties.decompose_convex_to_region().each():
        if not part.is_box():
            grown.insert(part.minkowski_sum(disk, False))
            continue
        box = part.bbox()
        grown.insert(box.enlarged(radius, 0))
        grown.insert(box.enlarged(0, radius))
        for x, y in [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)]:
            grown.insert(disk.moved(x, y))
    grown.merge()
    return grown


def distance_to(point, polygons):
    """Distance in dbu from point to the nearest of polygons."""
    nearest = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            nearest = min(nearest, segment_distance(point, edge.p1, edge.p2))
    return nearest


def segment_distance(point, start, end):
    dx, dy = end.x - start.x, end.y - start.y
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((point.x - start.x) * dx + (point.y - start.y) * dy) / length2))
    return math.hypot(point.x - start.x - t * dx, point.y - start.y - t * dy)


def wide_spaces(top, rule):
    # The kit's deck checks these as the separation of the layer from its wide part, and there each wide line
    # shields the other: two wide lines too close pass. Here the spaces of the whole layer are taken first, and a
    # space counts where one of its edges runs beside a wide part for longer than the rule's run.
    dbu = top.layout().dbu
    metal = region(top, rule.layer)
    if metal.is_empty():
        return []
    # as in the kit's deck, wide TopMetal2 inside an inductor is left out
    source = metal - region(top, "IND") if rule.layer == "TopMetal2" else metal
    half = round(rule.width_um / dbu / 2)
    wide = source.sized(-half).sized(half) & source
    if wide.is_empty():
        return []
    wide_edges = wide.edges()

    space, run = round(rule.space_um / dbu), round(rule.run_um / dbu)
    found = []
    for pair in metal.space_check(space, False, db.Region.Euclidian, None, run + 1, None).each():
        beside = max(run_beside(pair.first, pair.second, wide_edges), run_beside(pair.second, pair.first, wide_edges))
        if beside <= run:
            continue
        box, space_um = pair.bbox(), pair.distance() * dbu
        x_um, y_um = (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu
        found.append(Violation(rule.rule, x_um, y_um, rule.space_um - space_um,
                               f"space {space_um:.3f} um beside a {rule.layer} line wider than {rule.width_um:g} um "
                               f"over {beside * dbu:.3f} um, min {rule.space_um:g} um"))
    return found


def run_beside(edge, other, wide_edges):
    """Longest run in dbu of other along the parts of edge that bound a wide line."""
    longest = 0.0
    for part in (db.Edges([edge]) & wide_edges).each():
        length = part.length()
        if length == 0:
            continue
        ux, uy = (part.p2.x - part.p1.x) / length, (part.p2.y - part.p1.y) / length
        ends = [(point.x - part.p1.x) * ux + (point.y - part.p1.y) * uy for point in (other.p1, other.p2)]
        longest = max(longest, min(max(ends), length) - max(min(ends), 0.0))
    return longest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hopline.kit_rules",
                                     description="Kit rules that the kit's KLayout deck leaves out or checks loosely: "
                                                 + ", ".join(RULES))
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="top cell, when the file holds more than one")
    args = parser.parse_args(argv)

    try:
        layout, top = gds.read_top(args.gds, args.cell)
    except gds.GdsError as err:
        print(f"kit_rules: {err}", file=sys.stderr)
        return 2

    # exit 1 means violations, so a check that breaks must not end with it
    try:
        found = check(top)
    except Exception as err:
        print(f"kit_rules: the check stopped on {top.name}: {type(err).__name__}: {err}", file=sys.stderr)
        return 2
    for violation in found:
        print(violation.line())
    if found:
        print(f"{top.name}: {len(found)} kit-rule violations")
        return 1
    print(f"{top.name}: clean under {' '.join(RULES)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
