"""Latch-up and wide-metal spacing check"""

import math
import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sg13g2 import pdk  # noqa: E402

# Metals that carry wide-line spacing rules
WIDE_METALS = {name: pdk.get_glayer(name) for name in ("met1", "met2", "met3", "met4", "met5", "topmet2")}


class InputError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise InputError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise InputError(f"{path} is empty")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    result = kdb.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def point_distance(point, polygon):
    if polygon.inside(point):
        return 0.0
    best = math.inf
    for edge in polygon.each_edge():
        best = min(best, edge.euclidian_distance(point) if hasattr(edge, "euclidian_distance")
                   else segment_distance(point, edge))
    return best


def segment_distance(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)


def check_latchup(layout, top):
    """LU.b: N+ Activ outside NWell lies within reach of a pSD substrate tie"""
    dbu = layout.dbu
    active = region(layout, top, pdk.get_glayer("active"))
    psd = region(layout, top, pdk.get_glayer("psd"))
    nwell = region(layout, top, pdk.get_glayer("nwell"))
    reach = pdk.get_grule("substrate_tie")["max_distance"]
    n_active = (active - psd) - nwell
    ties = [polygon for polygon in ((active & psd) - nwell).each()]
    failures = []
    for polygon in n_active.each():
        worst, where = 0.0, None
        for point in sample_points(polygon, round(0.5 / dbu)):
            distance = min((point_distance(point, tie) for tie in ties), default=math.inf) * dbu
            if distance > worst:
                worst, where = distance, point
        if worst > reach:
            text = "no substrate tie" if math.isinf(worst) else f"{worst:.3f} um from a substrate tie"
            failures.append(("LU.b", where.x * dbu, where.y * dbu,
                             f"N+ Activ {text}, more than {reach:g} um", worst))
    return failures


def sample_points(polygon, step):
    """Vertices, and points along the edges and across the inside at the given step"""
    points = [point for point in polygon.each_point_hull()]
    for edge in polygon.each_edge():
        count = int(edge.length() // step)
        for i in range(1, count + 1):
            points.append(kdb.Point(edge.p1.x + (edge.p2.x - edge.p1.x) * i // (count + 1),
                                    edge.p1.y + (edge.p2.y - edge.p1.y) * i // (count + 1)))
    box = polygon.bbox()
    for x in range(box.left, box.right + 1, step):
        for y in range(box.bottom, box.top + 1, step):
            point = kdb.Point(x, y)
            if polygon.inside(point):
                points.append(point)
    return points


def check_wide_spacing(layout, top):
    """M1.e/f, Mn.e/f and TM2.bR: space beside a wide line over a long parallel run"""
    dbu = layout.dbu
    failures = []
    for metal, layer in WIDE_METALS.items():
        shapes = region(layout, top, layer)
        if shapes.is_empty():
            continue
        rules = pdk.get_grule(metal)
        for level in ("wide", "huge"):
            if f"{level}_width" not in rules:
                continue
            width, run, space = rules[f"{level}_width"], rules[f"{level}_run"], rules[f"{level}_separation"]
            name = pdk.rule_name(metal, f"{level}_separation")
            # parts of the metal wider than the width, as the kit's deck derives them
            half = round(width / 2 / dbu) + 1
            wide = shapes.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = shapes.separation_check(wide, round(space / dbu), False, kdb.Region.Euclidian,
                                            None, round(run / dbu) + 1, None)
            for pair in pairs.each():
                distance = pair.distance() * dbu
                centre = pair.bbox().center()
                failures.append((name, centre.x * dbu, centre.y * dbu,
                                 f"space {distance:.3f} um beside a line wider than {width:g} um "
                                 f"over more than {run:g} um, needs {space:g} um", distance))
    return failures


def main(argv):
    if len(argv) != 2:
        print("usage: rule_check.py LAYOUT.gds", file=sys.stderr)
        return 2
    path = argv[1]
    try:
        layout, top = load(path)
    except InputError as error:
        print(f"rule_check: FAIL {error}")
        return 2
    print(f"rule_check: {path}, top cell {top.name}")

    # run both checks
    failures = check_latchup(layout, top)
    print(f"rule_check: LU.b checked, {len(failures)} violations")
    spacing = check_wide_spacing(layout, top)
    print(f"rule_check: wide-metal spacing checked, {len(spacing)} violations")
    failures += spacing

    for rule, x, y, text, _ in failures:
        print(f"{rule} at ({x:.3f}, {y:.3f}): {text}")
    if failures:
        print(f"rule_check: FAIL {len(failures)} violations")
        return 1
    print("rule_check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
