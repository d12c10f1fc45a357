# ============================================================================
# layout_rules.py    LU.b and wide-metal spacing on a GDS
# ============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers, as in the kit's KLayout layer properties (sg13g2.lyp)
# ----------------------------------------------------------------------------
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
LATCHUP_TIE_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float      # applies to lines wider than this
    run_um: float        # over a parallel run longer than this
    space_um: float


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    *[WideRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[WideRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)],
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# The tie circle is inscribed, so a point up to 0.03% short of the limit can
# be reported; the error is on the safe side.
CIRCLE_POINTS = 256


class LayoutError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    text: str
    box: db.DBox

    def __str__(self):
        return (f"{self.rule}: {self.text} at ({self.box.left:.3f}, {self.box.bottom:.3f})"
                f" to ({self.box.right:.3f}, {self.box.top:.3f})")


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read ({error})") from error
    if not layout.top_cells():
        raise LayoutError(f"{path}: holds no cell")
    return layout


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_um(layout, box):
    return box.to_dtype(layout.dbu)


# ----------------------------------------------------------------------------
# LU.b: N+ outside NWell within 20 um of a substrate tie
# ----------------------------------------------------------------------------
def check_latchup(layout, cell):
    active = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)
    nplus = active - psd - nwell
    ties = (active & psd) - nwell
    if nplus.is_empty():
        return []

    radius = LATCHUP_TIE_UM / layout.dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    reach.merge()

    far = nplus - reach
    return [Finding("LU.b", f"N+ farther than {LATCHUP_TIE_UM:g} um from a substrate tie",
                    to_um(layout, part.bbox()))
            for part in far.each()]


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def wide_parts(layout, metal, width_um):
    # An opening by just over half the width keeps what is strictly wider.
    half = int(math.floor(width_um / layout.dbu / 2)) + 1
    return metal.sized(-half).sized(half) & metal


def inner_point(edge, other):
    # A point 2 dbu inside the metal behind edge, on the side away from other
    middle = db.DPoint((edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2)
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy) or 1.0
    normal = db.DPoint(-dy / length, dx / length)
    target = db.DPoint((other.p1.x + other.p2.x) / 2 - middle.x,
                       (other.p1.y + other.p2.y) / 2 - middle.y)
    if normal.x * target.x + normal.y * target.y > 0:
        normal = db.DPoint(-normal.x, -normal.y)
    return db.Point(round(middle.x + 2 * normal.x), round(middle.y + 2 * normal.y))


def inside(region, point):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not probe.interacting(region).is_empty()


def check_wide_spacing(layout, cell, rule):
    metal = flat_region(layout, cell, METALS[rule.layer])
    if metal.is_empty():
        return []
    wide = wide_parts(layout, metal, rule.width_um)
    if wide.is_empty():
        return []

    space = int(round(rule.space_um / layout.dbu))
    run = int(math.floor(rule.run_um / layout.dbu)) + 1
    pairs = metal.space_check(space, False, db.Metrics.Euclidian, None, run, None)
    findings = []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        if inside(wide, inner_point(first, second)) or inside(wide, inner_point(second, first)):
            findings.append(Finding(
                rule.name,
                f"{rule.layer} wider than {rule.width_um:g} um spaced "
                f"{pair.distance() * layout.dbu:.3f} um (at least {rule.space_um:g} um "
                f"over a run above {rule.run_um:g} um)",
                to_um(layout, pair.bbox())))
    return findings


# ----------------------------------------------------------------------------
# Whole file
# ----------------------------------------------------------------------------
def check_file(path):
    layout = read_layout(path)
    findings = []
    for cell in layout.top_cells():
        findings += check_latchup(layout, cell)
        for rule in WIDE_RULES:
            findings += check_wide_spacing(layout, cell, rule)
    return findings


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python3 -m bilateral_ladder.layout_rules GDS...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            findings = check_file(path)
        except LayoutError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            return 2
        for finding in findings:
            print(f"{path}: {finding}")
        print(f"{path}: {len(findings)} violations of LU.b and the wide-metal spacing")
        failed = failed or bool(findings)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
