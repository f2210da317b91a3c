#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing."""

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("rules: the klayout Python package is missing (pip install klayout)")

# kit layers, as GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

REQUIRED_LAYERS = ("Activ", "Metal1")

TIE_DISTANCE_UM = 20.0

# A circle of this many vertices lies inside the true one by less than 3 nm at 20 um.
CIRCLE_VERTICES = 256

SpaceRule = namedtuple("SpaceRule", "name layer width_um space_um run_um")

SPACE_RULES = (
    SpaceRule("metal1_wide_space", "Metal1", 0.3, 0.22, 1.0),
    SpaceRule("metal2_wide_space", "Metal2", 0.39, 0.24, 1.0),
    SpaceRule("metal3_wide_space", "Metal3", 0.39, 0.24, 1.0),
    SpaceRule("metal4_wide_space", "Metal4", 0.39, 0.24, 1.0),
    SpaceRule("metal5_wide_space", "Metal5", 0.39, 0.24, 1.0),
    SpaceRule("metal1_10um_space", "Metal1", 10.0, 0.6, 10.0),
    SpaceRule("metal2_10um_space", "Metal2", 10.0, 0.6, 10.0),
    SpaceRule("metal3_10um_space", "Metal3", 10.0, 0.6, 10.0),
    SpaceRule("metal4_10um_space", "Metal4", 10.0, 0.6, 10.0),
    SpaceRule("metal5_10um_space", "Metal5", 10.0, 0.6, 10.0),
    SpaceRule("topmetal2_wide_space", "TopMetal2", 5.0, 5.0, 50.0),
)

RULE_NAMES = ("lub",) + tuple(rule.name for rule in SPACE_RULES)

# Grow the wide part by this many database units before it is matched with the metal's own
# edges, because rounding can move a resized 45 degree edge off the original by one unit.
EDGE_TOLERANCE_DBU = 2

BLOCK_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


class RulesError(RuntimeError):
    """A layout that cannot be measured."""


def log(message):
    print(f"rules: {message}", file=sys.stderr, flush=True)


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def load(source):
    """Return a Layout from a Layout or a GDS path."""
    if isinstance(source, db.Layout):
        return source
    path = Path(source)
    if not path.is_file():
        raise RulesError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: cannot be read as a layout ({error})") from None
    return layout


def top_cell(layout, name=None):
    """Return the named cell, or the layout's only top cell."""
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RulesError(f"the layout has no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RulesError(f"the layout needs exactly one top cell, and it has: {names}")
    return tops[0]


def region(layout, cell, layer_name):
    """Return a layer of the cell and everything below it, flattened and merged."""
    number, datatype = LAYERS[layer_name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def check_layers(layout, cell):
    """Refuse a layout in which a layer that every block draws holds nothing."""
    missing = []
    for name in REQUIRED_LAYERS:
        if region(layout, cell, name).is_empty():
            number, datatype = LAYERS[name]
            missing.append(f"{name} ({number}/{datatype})")
    if missing:
        raise RulesError(f"cell {cell.name} has no shapes on " + " or ".join(missing))


def circle(radius_dbu, vertices=CIRCLE_VERTICES):
    """Return a polygon inside the circle, its corners rounded toward the centre."""
    points = []
    for step in range(vertices):
        angle = 2 * math.pi * step / vertices
        points.append(db.Point(int(radius_dbu * math.cos(angle)), int(radius_dbu * math.sin(angle))))
    return db.Polygon(points)


def lub_areas(layout, cell, distance_um=TIE_DISTANCE_UM):
    """Return the N+ areas in the substrate with some part farther than the distance from a tie.

    The substrate is everything outside NWell and PWell.block, less the thin ring along the
    edge of DigiSub, as in the kit's latch-up rule. An N+ area is Activ outside pSD and
    nSD.block, and a tie is Activ inside pSD.
    """
    activ = region(layout, cell, "Activ")
    p_implant = region(layout, cell, "pSD")
    digisub = region(layout, cell, "DigiSub")
    outside = region(layout, cell, "NWell") + region(layout, cell, "PWell.block")
    outside += digisub - digisub.sized(-to_dbu(layout, 0.001))
    outside.merge()

    n_active = (activ - p_implant - region(layout, cell, "nSD.block")) - outside
    ties = (activ & p_implant) - outside
    log(f"{cell.name}: LU.b, {counted(n_active.count(), 'N+ area')} and "
        f"{counted(ties.count(), 'substrate tie')}")
    if n_active.is_empty():
        return db.Region()
    if ties.is_empty():
        return n_active

    # Draw the reach of every tie as its Minkowski sum with a circle.
    reach = ties.minkowski_sum(circle(to_dbu(layout, distance_um))).merged()
    far = n_active - reach
    return n_active.interacting(far)


def projected_run(edge, other):
    """Return the length of the edge's projection onto the other edge, within the other."""
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    starts = [((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / length
              for point in (edge.p1, edge.p2)]
    low = max(min(starts), 0.0)
    high = min(max(starts), length)
    return max(high - low, 0.0)


def wide_space_markers(layout, cell, rule):
    """Return one marker polygon for each place where the rule is broken."""
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        log(f"{cell.name}: {rule.name}, {rule.layer} holds no shapes")
        return db.Region()

    # Open the metal by half the width, so only parts wider than the width remain.
    source = metal
    if rule.layer == "TopMetal2":
        # Take the wide part outside inductors, as the kit's deck does for TM2.bR.
        source = metal - region(layout, cell, "IND")
    half_width = to_dbu(layout, rule.width_um / 2)
    wide = source.sized(-half_width).sized(half_width)
    if wide.is_empty():
        log(f"{cell.name}: {rule.name}, no {rule.layer} is wider than {rule.width_um:g} um")
        return db.Region()

    # Find every space and notch under the limit whose edges face each other long enough.
    run = to_dbu(layout, rule.run_um)
    pairs = metal.space_check(to_dbu(layout, rule.space_um), False, db.Metrics.Euclidian,
                              None, run + 1, None)

    # Keep the pairs whose wide part alone runs beside the other edge longer than the limit.
    nearby = db.Shapes()
    nearby.insert(wide.sized(EDGE_TOLERANCE_DBU))
    markers = db.Region()
    for pair in pairs.each():
        local = db.Region()
        for shape in nearby.each_overlapping(pair.bbox()):
            local.insert(shape.polygon)
        longest = 0.0
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in db.Edges([edge]).inside_part(local).each():
                longest = max(longest, projected_run(part, other))
        if longest > run:
            markers.insert(pair.polygon(0))
    markers.merge()
    log(f"{cell.name}: {rule.name}, {counted(pairs.count(), 'space')} under {rule.space_um:g} um facing "
        f"over more than {rule.run_um:g} um, {counted(markers.count(), 'violation')} beside a wide part")
    return markers


def violations(layout, cell):
    """Return the markers of each rule, by rule name."""
    markers = {"lub": lub_areas(layout, cell)}
    for rule in SPACE_RULES:
        markers[rule.name] = wide_space_markers(layout, cell, rule)
    return markers


def measure(source, cell_name=None):
    """Return the violation count of each rule for a Layout or GDS path."""
    layout = load(source)
    cell = top_cell(layout, cell_name)
    check_layers(layout, cell)
    return {name: markers.count() for name, markers in violations(layout, cell).items()}


def describe(layout, markers, limit=5):
    """Return the first few markers' boxes in um."""
    boxes = []
    for polygon in markers.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        boxes.append(f"({box.left:g}, {box.bottom:g}) to ({box.right:g}, {box.top:g})")
        if len(boxes) == limit:
            break
    more = markers.count() - len(boxes)
    return ", ".join(boxes) + (f" and {more} more" if more > 0 else "")


def run_block(path):
    """Measure one GDS and print its figures under its file name."""
    block = Path(path).stem
    if not BLOCK_NAME.match(block):
        raise RulesError(f"{path}: the file name {block} is not a bare block name")
    log(f"reading {path}")
    layout = load(path)
    cell = top_cell(layout)
    check_layers(layout, cell)
    log(f"{block}: top cell {cell.name}, LU.b at {TIE_DISTANCE_UM:g} um and "
        f"{len(SPACE_RULES)} wide-metal spacing rules")

    markers = violations(layout, cell)
    for name in RULE_NAMES:
        if markers[name].count():
            log(f"{block}: {name} fails at {describe(layout, markers[name])}")
    for name in RULE_NAMES:
        print(f"{block}_{name}_violations = {markers[name].count()}", flush=True)
    return sum(markers[name].count() for name in RULE_NAMES)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Count LU.b and wide-metal spacing violations in drawn blocks. "
                    "Each figure is named after the GDS file's name (build/layout/buffer.gds "
                    "gives buffer_lub_violations and so on).")
    parser.add_argument("gds", nargs="+", help="GDS files, one block each")
    parser.add_argument("--strict", action="store_true",
                        help="exit with 1 when any rule finds a violation, as well as on an error")
    arguments = parser.parse_args(argv)

    blocks = [Path(path).stem for path in arguments.gds]
    if len(set(blocks)) != len(blocks):
        log("error: two GDS files have the same block name")
        return 1

    failed = 0
    found = 0
    for path in arguments.gds:
        try:
            found += run_block(path)
        except RulesError as error:
            print(f"rules: error: {error}", file=sys.stderr, flush=True)
            failed += 1
    if failed:
        return 1
    if arguments.strict and found:
        log(f"{counted(found, 'violation')} found")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
