#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# rules.py  LU.b distance and wide-metal spacing of a layout
# -----------------------------------------------------------------------------
"""Usage: rules.py GDS TOPCELL

Prints 'lu_b_max_um = number' and 'wide_space_violations = count' for signoff.
Exits non-zero, printing no figure, when the layout can't be read or the
distance is undefined (no N+ active outside N-well, or no substrate tie).
"""
import math
import sys
from pathlib import Path

import klayout.db as db

# -----------------------------------------------------------------------------
# SG13G2 layers (layer, datatype)
# -----------------------------------------------------------------------------

LAYERS = {
    "Activ":         (1, 0),
    "Cont":          (6, 0),
    "nSD_block":     (7, 21),
    "Metal1":        (8, 0),
    "Metal2":        (10, 0),
    "pSD":           (14, 0),
    "IND":           (27, 0),
    "Metal3":        (30, 0),
    "NWell":         (31, 0),
    "PWell_block":   (46, 21),
    "Metal4":        (50, 0),
    "DigiSub":       (60, 0),
    "Metal5":        (67, 0),
    "TopMetal2":     (134, 0),
}

# -----------------------------------------------------------------------------
# Wide-metal rules (um)
# -----------------------------------------------------------------------------

# layer, rule, wider than, parallel run over, space
WIDE_SPACING = [
    ("Metal1",    "M1.e",   0.30,  1.0, 0.22),
    ("Metal1",    "M1.f",  10.0,  10.0, 0.60),
    ("Metal2",    "M2.e",   0.39,  1.0, 0.24),
    ("Metal2",    "M2.f",  10.0,  10.0, 0.60),
    ("Metal3",    "M3.e",   0.39,  1.0, 0.24),
    ("Metal3",    "M3.f",  10.0,  10.0, 0.60),
    ("Metal4",    "M4.e",   0.39,  1.0, 0.24),
    ("Metal4",    "M4.f",  10.0,  10.0, 0.60),
    ("Metal5",    "M5.e",   0.39,  1.0, 0.24),
    ("Metal5",    "M5.f",  10.0,  10.0, 0.60),
    ("TopMetal2", "TM2.bR", 5.0,  50.0, 5.00),
]

# Vertices of the disc that grows the ties. The polygon is inscribed in the
# circle, so the distance reads high by at most 1/cos(pi/n) - 1 (7.5e-5).
DISC_VERTICES = 256


class RuleError(Exception):
    pass


# -----------------------------------------------------------------------------
# Layout input
# -----------------------------------------------------------------------------

class Layers:
    def __init__(self, path, top):
        if not Path(path).is_file():
            raise RuleError(f"no layout file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"can't read {path}: {error}") from None
        self.top = self.layout.cell(top)
        if self.top is None:
            raise RuleError(f"{path} has no cell {top}")
        self.dbu = self.layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def substrate_regions(layers):
    """N+ active and substrate ties, derived as in the kit's deck.

    The deck takes any P+ active in the substrate as a tie. Here a tie must
    also hold a contact, because a tap that is not contacted ties nothing.
    """
    active = layers.region("Activ")
    psd = layers.region("pSD")

    # substrate is everything outside N-well, PWell block and the DigiSub edge
    digisub = layers.region("DigiSub")
    digisub_edge = digisub - digisub.sized(-1)
    not_substrate = layers.region("NWell") + layers.region("PWell_block") + digisub_edge

    # N+ is active without pSD and without nSD block
    n_active = active - (psd + layers.region("nSD_block"))
    n_plus = (n_active - not_substrate).merged()

    p_plus = active & psd
    taps = (p_plus - not_substrate).merged()
    ties = taps.interacting(layers.region("Cont"))
    return n_plus, ties


def disc(radius):
    step = 2.0 * math.pi / DISC_VERTICES
    return [db.Point(int(round(radius * math.cos(k * step))), int(round(radius * math.sin(k * step))))
            for k in range(DISC_VERTICES)]


def grown(sources, radius):
    """Sources grown by a radius, as discs on the corners and bands along the edges.

    Region.minkowski_sum takes seconds on a ring with a hole at this disc
    resolution, so the sum is built from its parts here.
    """
    if radius == 0:
        return sources
    circle = disc(radius)
    parts = sources.dup()
    for edge in sources.edges().each():
        parts.insert(db.Polygon([point + db.Vector(edge.p1) for point in circle]))
        length = edge.length()
        normal = (-edge.dy() / length, edge.dx() / length)
        reach = max(point.x * normal[0] + point.y * normal[1] for point in circle)
        offset = db.Vector(int(reach * normal[0]), int(reach * normal[1]))
        parts.insert(db.Polygon([edge.p1 + offset, edge.p2 + offset, edge.p2 - offset, edge.p1 - offset]))
    return parts.merged()


def covered(targets, sources, radius):
    return (targets - grown(sources, radius)).is_empty()


def farthest_distance(targets, sources):
    """Largest distance in dbu from any point of targets to the nearest source."""
    box = targets.bbox() + sources.bbox()
    high = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    low = 0
    if covered(targets, sources, low):
        return 0

    # bisection to 1 dbu
    while high - low > 1:
        middle = (low + high) // 2
        if covered(targets, sources, middle):
            high = middle
        else:
            low = middle
    return high


def lu_b_max_um(layers):
    n_plus, ties = substrate_regions(layers)
    if n_plus.is_empty():
        raise RuleError("no N+ active outside N-well, so LU.b has no distance")
    if ties.is_empty():
        raise RuleError("no contacted P+ substrate tie, so LU.b has no distance")
    return farthest_distance(n_plus, ties) * layers.dbu


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

def longest(edges):
    return max((edge.length() for edge in edges.merged().each()), default=0)


def wide_space_violations(layers, report=None):
    count = 0
    for name, rule, width, run, space in WIDE_SPACING:
        metal = layers.region(name)
        if metal.is_empty():
            continue

        # wide parts survive an opening by half the width
        candidate = metal - layers.region("IND") if name == "TopMetal2" else metal
        half = layers.to_dbu(width / 2)
        wide = candidate.sized(-half).sized(half)
        if wide.is_empty():
            continue
        near_wide = wide.sized(1)

        # Run the space check on the whole layer, which keeps its shielding, and
        # only then ask whether a wide part faces the gap. A two-layer separation
        # check of metal against its own wide part misses gaps between two wide lines.
        run_dbu = layers.to_dbu(run)
        pairs = metal.space_check(layers.to_dbu(space), False, db.Metrics.Projection,
                                  None, run_dbu + 1, None)
        for pair in pairs.each():
            wide_run = max(longest(db.Edges([edge]).inside_part(near_wide))
                           for edge in (pair.first, pair.second))
            if wide_run > run_dbu:
                count += 1
                if report is not None:
                    report.append((rule, pair.distance() * layers.dbu,
                                   pair.bbox().transformed(db.CplxTrans(layers.dbu))))
    return count


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        layers = Layers(argv[1], argv[2])
        distance = lu_b_max_um(layers)
        found = []
        violations = wide_space_violations(layers, found)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    for rule, gap, box in found:
        print(f"{rule} space {gap:.3f} um at {box}", file=sys.stderr)
    print(f"lu_b_max_um = {distance:.3f}")
    print(f"wide_space_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
