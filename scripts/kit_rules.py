#!/usr/bin/env python3
"""Latch-up and wide-metal spacing check."""

# The layers follow the derivations of the kit's own KLayout DRC deck
# (pwell, nactiv, pactiv, ptap), and the rules follow the kit's layout
# rules, sections Latch-up (LU.b), Metal1 (M1.e, M1.f), Metaln (Mn.e,
# Mn.f) and TopMetal2 (TM2.bR). Layer numbers are read from the kit's
# KLayout layer properties at run time.

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LU_B_LIMIT = 20.0
COARSE_POINTS = 32
FINE_POINTS = 256

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "DigiSub.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
          "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing", "IND.drawing"]

# name, kit rule, layer, width above, run above, space, search window (um)
SPACE_RULES = [("metal1_wide", "M1.e", "Metal1", 0.3, 1.0, 0.22, 2.0),
               ("metal1_wide10", "M1.f", "Metal1", 10.0, 10.0, 0.6, 2.0)]
for number in range(2, 6):
    SPACE_RULES += [(f"metal{number}_wide", f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24, 2.0),
                    (f"metal{number}_wide10", f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6, 2.0)]
SPACE_RULES.append(("topmetal2_wide", "TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 10.0))


class Unmeasurable(Exception):
    pass


def progress(message):
    print(f"kit_rules: {message}", file=sys.stderr, flush=True)


def layer_map(pdk_root, kit):
    tech = Path(pdk_root) / kit / "libs.tech" / "klayout" / "tech"
    files = sorted(tech.glob("*.lyp"))
    if len(files) != 1:
        raise Unmeasurable(f"expected one layer properties file under {tech}, found {len(files)}")
    try:
        root = ElementTree.parse(files[0]).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise Unmeasurable(f"cannot read {files[0]}: {error}")

    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name.strip()] = (int(layer), int(datatype))

    missing = [name for name in LAYERS if name not in sources]
    if missing:
        raise Unmeasurable(f"{files[0]} does not define {', '.join(missing)}")
    return {name: sources[name] for name in LAYERS}


def load(path, top_name):
    if not Path(path).is_file():
        raise Unmeasurable(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unmeasurable(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise Unmeasurable(f"{path} has no cell {top_name}")
    return layout, top


def flat(layout, top, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disk(radius, points):
    # Inscribe the polygon in the circle, so a distance can only be overstated.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / points)),
                                round(radius * math.sin(2 * math.pi * step / points)))
                       for step in range(points)])


def beyond(areas, ties, radius, points=FINE_POINTS):
    return areas - ties.minkowski_sum(disk(radius, points))


def farthest(areas, ties, low, high, points):
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(areas, ties, middle, points).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, top, layers):
    def region(name):
        return flat(layout, top, layers[name])

    # Derive wells, N+ areas and ties as the kit does
    activ, nwell = region("Activ.drawing"), region("NWell.drawing")
    digisub = region("DigiSub.drawing")
    pwell = db.Region(top.bbox()) - region("PWell.block") - nwell - (digisub - digisub.sized(-1))
    n_plus = activ - (region("pSD.drawing") + region("nSD.block"))
    ties = (activ & region("pSD.drawing") & pwell).merged()
    areas = (n_plus & pwell).merged()
    progress(f"LU.b: {areas.count()} N+ areas outside a well, {ties.count()} substrate ties")
    if areas.is_empty():
        raise Unmeasurable("no N+ area outside a well, so LU.b has nothing to measure")
    if ties.is_empty():
        raise Unmeasurable("N+ areas outside a well but no substrate tie in the cell")

    # Flag an area when any part of it lies beyond the limit. The kit's deck
    # flags only an area that touches none of the grown ties.
    limit = round(LU_B_LIMIT / layout.dbu)
    violations = areas.interacting(beyond(areas, ties, limit)).count()

    # Bisect for the largest distance to a tie
    # The fine disk is slow to merge at large radii, so a coarse disk first
    # brackets the answer within its own error of cos(pi / 32).
    reach = (areas + ties).bbox()
    high = math.ceil(math.hypot(reach.width(), reach.height()) / math.cos(math.pi / COARSE_POINTS)) + 2
    coarse = farthest(areas, ties, 0, high, COARSE_POINTS)
    low = max(0, math.floor(coarse * math.cos(math.pi / COARSE_POINTS)) - 2)
    high = farthest(areas, ties, low, coarse + 2, FINE_POINTS)
    worst = high * layout.dbu
    progress(f"LU.b: worst distance {worst:.3f} um, limit {LU_B_LIMIT} um")
    return {"lu_b_areas": areas.count(), "lu_b_ties": ties.count(),
            "lu_b_violations": violations, "lu_b_worst_um": round(worst, 3)}


def line_key(edge):
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(dx, dy)
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dy * edge.p1.x - dx * edge.p1.y


def wide_run(side, other, lines):
    # Project the wide parts of one edge onto the facing edge
    dx, dy, _ = key = line_key(side)
    norm = math.hypot(dx, dy)
    length = math.hypot(other.dx(), other.dy())
    ox, oy = other.dx() / length, other.dy() / length
    start = (side.p1.x - other.p1.x) * ox + (side.p1.y - other.p1.y) * oy
    scale = (dx * ox + dy * oy) / norm

    def along(point):
        return (point.x * dx + point.y * dy) / norm

    origin = along(side.p1)
    first, last = sorted((origin, along(side.p2)))
    longest = 0.0
    for edge in lines.get(key, ()):
        low, high = sorted((along(edge.p1), along(edge.p2)))
        low, high = max(first, low), min(last, high)
        if high > low:
            ends = sorted(start + (value - origin) * scale for value in (low, high))
            longest = max(longest, min(ends[1], length) - max(ends[0], 0.0))
    return longest


def wide_space(layout, top, layers, rule):
    name, kit_rule, layer, width, run, space, window = rule
    dbu = layout.dbu
    metal = flat(layout, top, layers[f"{layer}.drawing"])
    judged = metal
    if layer == "TopMetal2":
        judged = metal - flat(layout, top, layers["IND.drawing"])

    # Keep the parts wider than the rule width
    half = round(width / 2 / dbu)
    wide = judged.sized(-half).sized(half)
    lines = {}
    for edge in wide.edges().each():
        lines.setdefault(line_key(edge), []).append(edge)

    # Measure every facing space on the layer, then keep those beside a wide part.
    # A check of the metal against its own wide part, as in the kit's deck, is
    # shielded by the coincident edges and misses two wide lines facing each other.
    spaces = []
    if not wide.is_empty():
        pairs = metal.space_check(round(window / dbu), metrics=db.Metrics.Projection)
        for pair in pairs.each():
            beside = max(wide_run(pair.first, pair.second, lines),
                         wide_run(pair.second, pair.first, lines))
            if beside > run / dbu:
                spaces.append(pair.distance())
    spaces.sort()
    violations = sum(1 for value in spaces if value < round(space / dbu))
    progress(f"{kit_rule}: {wide.count()} wide shapes on {layer}, {len(spaces)} spaces "
             f"within {window} um, {violations} below {space} um")

    figures = {f"{name}_spaces": len(spaces), f"{name}_violations": violations}
    if spaces:
        figures[f"{name}_space_min_um"] = round(spaces[0] * dbu, 3)
    else:
        progress(f"{kit_rule}: nothing to judge, so {name}_space_min_um is not printed")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    arguments = parser.parse_args()

    # Read the layer map and the layout
    try:
        if not arguments.pdk_root:
            raise Unmeasurable("PDK_ROOT is not set")
        layers = layer_map(arguments.pdk_root, arguments.kit)
        progress(f"reading {arguments.gds}, cell {arguments.top}")
        layout, top = load(arguments.gds, arguments.top)
    except Unmeasurable as error:
        progress(f"error: {error}")
        print("FAIL")
        return 2

    # Run each check, and keep going past one that cannot measure
    figures, errors = {}, []
    checks = [("LU.b", lambda: latchup(layout, top, layers))]
    checks += [(rule[1], lambda rule=rule: wide_space(layout, top, layers, rule)) for rule in SPACE_RULES]
    for kit_rule, check in checks:
        try:
            figures.update(check())
        except Unmeasurable as error:
            progress(f"error: {kit_rule}: {error}")
            errors.append(kit_rule)

    # Report figures and the verdict
    for name, value in figures.items():
        print(f"{name} = {value}")
    violations = sum(value for name, value in figures.items() if name.endswith("_violations"))
    if errors or violations:
        print("FAIL")
        return 2 if errors else 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
