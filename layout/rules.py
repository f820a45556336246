"""Latch-up and wide-metal rule measurement"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

LUB_LIMIT_UM = 20.0
CIRCLE_POINTS = 256
BISECTION_STEP_UM = 0.001


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    label: str
    width_um: float
    run_um: float
    space_um: float
    search_um: float
    excluded: tuple = None


# Metal1 to Metal5 rules e and f, and TopMetal2 rule bR, which leaves out
# inductors as the PDK deck does
WIDE_RULES = [
    WideRule("metal1_wide", (8, 0), "Metal1", 0.3, 1.0, 0.22, 1.0),
    WideRule("metal1_wide10", (8, 0), "Metal1", 10.0, 10.0, 0.6, 2.5),
]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES.append(WideRule(f"metal{number}_wide", layer, f"Metal{number}", 0.39, 1.0, 0.24, 1.0))
    WIDE_RULES.append(WideRule(f"metal{number}_wide10", layer, f"Metal{number}", 10.0, 10.0, 0.6, 2.5))
WIDE_RULES.append(WideRule("topmetal2_wide", (134, 0), "TopMetal2", 5.0, 50.0, 5.0, 20.0, IND))


class RuleError(Exception):
    pass


def progress(text):
    # signoff reads every name=value line of the log as a figure
    print(f"rules: {text}".replace("=", ":"), file=sys.stderr, flush=True)


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} does not read as a layout: {error}") from None

    tops = layout.top_cells()
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(top.name for top in tops)
        raise RuleError(f"{path} has several top cells ({names}); name one with --cell")
    return layout, tops[0]


def check_netlist(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no netlist {path}")
    names = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    if cell_name.lower() not in names:
        raise RuleError(f"netlist {path} has no subcircuit {cell_name}, so the layout is not of this cell")


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


# LU.b

def latchup_layers(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    outside = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) - outside
    ties = (activ & psd) - outside
    return nplus.merged(), ties.merged()


def grown_piece(points, radius):
    """Return a convex polygon grown by radius, rounding its corners with arcs."""
    count = len(points)
    area = sum(points[i].x * points[(i + 1) % count].y - points[(i + 1) % count].x * points[i].y
               for i in range(count))
    if area < 0:
        points = points[::-1]
    normals = []
    for i in range(count):
        start, end = points[i], points[(i + 1) % count]
        normals.append(math.atan2(-(end.x - start.x), end.y - start.y))

    # Arc points sit on the circle and chords between them are at most 2 pi / n
    # apart, so the polygon lies inside the exact grow and covers it to radius cos(pi / n).
    step = 2.0 * math.pi / CIRCLE_POINTS
    outline = []
    for i in range(count):
        vertex = points[i]
        first = normals[i - 1]
        last = normals[i]
        if last < first:
            last += 2.0 * math.pi
        angles = [first]
        k = math.floor(first / step) + 1
        while k * step < last:
            angles.append(k * step)
            k += 1
        angles.append(last)
        for angle in angles:
            outline.append(db.Point(round(vertex.x + radius * math.cos(angle)),
                                    round(vertex.y + radius * math.sin(angle))))
    return db.Polygon(outline)


def grown(pieces, radius):
    result = db.Region()
    for piece in pieces:
        result.insert(grown_piece(piece, radius))
    return result


def covered(nplus, pieces, ties, radius):
    area = ties if radius == 0 else grown(pieces, radius)
    return (nplus - area).is_empty()


@dataclass
class Latchup:
    nplus_areas: int
    ties: int
    distance_max_um: float
    resolution_um: float


def measure_latchup(layout, cell):
    nplus, ties = latchup_layers(layout, cell)
    progress(f"LU.b: {nplus.count()} N+ areas outside a well, {ties.count()} substrate ties")
    if nplus.is_empty():
        raise RuleError("LU.b has nothing to measure because no N+ area lies outside a well (check the layer map)")
    if ties.is_empty():
        raise RuleError("LU.b is unbounded because there are N+ areas outside a well but no substrate tie")

    # split the ties into convex pieces
    pieces = []
    for piece in ties.decompose_convex_to_region().each():
        pieces.append(list(piece.each_point_hull()))

    # bracket the largest distance
    extent = nplus.bbox() + ties.bbox()
    high = int(math.hypot(extent.width(), extent.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 2
    if not covered(nplus, pieces, ties, high):
        raise RuleError("grown ties do not cover the N+ area at the layout diagonal")
    low = 0

    # bisect on the grow radius
    step = max(1, to_dbu(layout, BISECTION_STEP_UM))
    while high - low > step:
        middle = (low + high) // 2
        if covered(nplus, pieces, ties, middle):
            high = middle
        else:
            low = middle

    # Vertex rounding moves the grown edge by up to one grid step either way,
    # so the bounds widen by that much.
    upper = high + 1
    lower = max(0.0, low * math.cos(math.pi / CIRCLE_POINTS) - 2)
    return Latchup(nplus.count(), ties.count(), upper * layout.dbu, (upper - lower) * layout.dbu)


# wide-metal spacing

@dataclass
class WideResult:
    rule: WideRule
    wide_lines: int
    violations: int
    space_min_um: float


def wide_parts(layout, cell, metal, rule):
    half = to_dbu(layout, rule.width_um / 2.0)
    if rule.excluded is not None:
        metal = metal - shapes(layout, cell, rule.excluded)
    return metal.sized(-half).sized(half)


def measure_wide(layout, cell, rule):
    metal = shapes(layout, cell, rule.layer)
    wide = wide_parts(layout, cell, metal, rule)
    wide.merge()
    if wide.is_empty():
        return WideResult(rule, 0, 0, None)

    # Shielding is off because the wide part shares its edges with the metal
    # itself, and KLayout then shields every pair away.
    pairs = metal.separation_check(
        wide,
        to_dbu(layout, rule.search_um),
        False,
        db.Region.Euclidian,
        None,
        to_dbu(layout, rule.run_um) + 1,
        None,
        False,
    )
    distances = [pair.distance() for pair in pairs.each()]
    space = to_dbu(layout, rule.space_um)

    # merge the markers of each gap once
    markers = db.Region()
    for pair in pairs.each():
        if pair.distance() < space:
            markers.insert(pair.polygon(1))
    markers.merge()
    space_min = min(distances) * layout.dbu if distances else None
    return WideResult(rule, wide.count(), markers.count(), space_min)


def measure_wide_all(layout, cell):
    return [measure_wide(layout, cell, rule) for rule in WIDE_RULES]


# report

def round_up(um):
    return math.ceil(um * 1000 - 1e-6) / 1000


def report(latchup, wide_results):
    lines = []
    if latchup is not None:
        lines.append(f"lub_nplus_areas = {latchup.nplus_areas}")
        lines.append(f"lub_ties = {latchup.ties}")
        lines.append(f"lub_distance_max_um = {round_up(latchup.distance_max_um):.3f}")
        lines.append(f"lub_resolution_um = {round_up(latchup.resolution_um):.3f}")
    if wide_results is not None:
        for result in wide_results:
            lines.append(f"{result.rule.name}_lines = {result.wide_lines}")
            if result.wide_lines:
                lines.append(f"{result.rule.name}_violations = {result.violations}")
            if result.space_min_um is not None:
                lines.append(f"{result.rule.name}_space_min_um = {result.space_min_um:.4f}")
        total = sum(result.violations for result in wide_results)
        lines.append(f"wide_space_violations = {total}")
    return lines


def describe(result):
    rule = result.rule
    if not result.wide_lines:
        return f"{rule.name}: no {rule.label} line wider than {rule.width_um:g} um, nothing to measure"
    if result.space_min_um is None:
        return (f"{rule.name}: {result.wide_lines} wide lines, no neighbour within "
                f"{rule.search_um:g} um over a run above {rule.run_um:g} um")
    return (f"{rule.name}: {result.wide_lines} wide lines, smallest space {result.space_min_um:.4f} um "
            f"(rule {rule.space_um:g} um over a run above {rule.run_um:g} um), {result.violations} violations")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", type=Path,
                        help="netlist that must define the cell (default: $SIGNOFF_NETLIST when set)")
    arguments = parser.parse_args(argv)

    try:
        progress(f"read {arguments.gds}")
        layout, cell = load(arguments.gds, arguments.cell)
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            check_netlist(netlist, cell.name)
            progress(f"netlist {netlist} defines {cell.name}")
        else:
            progress("no netlist given, so the cell is not compared with one")
        progress(f"measure cell {cell.name}, grid {layout.dbu:g} um")
    except RuleError as error:
        progress(f"error: {error}")
        return 1

    failed = False
    latchup = None
    try:
        latchup = measure_latchup(layout, cell)
        verdict = "within" if latchup.distance_max_um <= LUB_LIMIT_UM else "beyond"
        progress(f"LU.b: farthest N+ point {latchup.distance_max_um:.3f} um from a tie "
                 f"(to {latchup.resolution_um:.3f} um), {verdict} {LUB_LIMIT_UM:g} um")
    except RuleError as error:
        progress(f"error: {error}")
        failed = True

    wide_results = None
    try:
        wide_results = measure_wide_all(layout, cell)
        for result in wide_results:
            progress(describe(result))
    except RuntimeError as error:
        progress(f"error: wide-metal spacing did not run: {error}")
        failed = True

    for line in report(latchup, wide_results):
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
