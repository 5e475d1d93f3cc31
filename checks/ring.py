# Guard ring check, which extraction cannot make: every device of a cell must
# lie inside a closed ring of tap strapped by local interconnect, and every
# ring must hold a contact. Usage: $PYTHON_EXE checks/ring.py GDSDIR CELL...
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
DIFF = (65, 20)
POLY = (66, 20)
DIFF_RES = (65, 13)
POLY_RES = (66, 13)

# closing by this much (in um) bridges a break up to twice as wide
GAP_REACH = 0.5
# boxes named in one reason before the rest are only counted
LISTED = 3

GDS_HEADER = b"\x00\x06\x00\x02"


class Refusal(Exception):
    pass


def um(value, dbu):
    text = f"{value * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def box_text(box, dbu):
    return (f"({um(box.left, dbu)}, {um(box.bottom, dbu)})-"
            f"({um(box.right, dbu)}, {um(box.top, dbu)}) um")


def listed(phrases, rest):
    if len(phrases) > LISTED:
        return phrases[:LISTED] + [f"and {len(phrases) - LISTED} more {rest}"]
    return phrases


def by_place(polygons):
    return sorted(polygons, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom,
                                                 polygon.bbox().right, polygon.bbox().top))


def read_top(path, name):
    if not path.is_file():
        raise Refusal(f"no GDS {path}")
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise Refusal(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise Refusal(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        lines = str(error).strip().splitlines() or ["read error"]
        raise Refusal(f"cannot read {path}: {lines[0]}")

    tops = [cell.name for cell in layout.top_cells()]
    if name not in tops:
        found = ", ".join(sorted(tops)) or "none"
        raise Refusal(f"no top cell {name} in {path} (top cells: {found})")
    return layout, layout.cell(name)


def layer_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# a polygon that only touches another at a corner is kept apart, so a ring
# joined at a single point does not count as closed
def merged(region):
    return region.merged(True, 0)


def hole_count(region):
    return sum(polygon.holes() for polygon in merged(region).each())


def holes_of(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def find_gaps(ring, reach):
    closed = merged(ring.sized(reach).sized(-reach))
    fill = merged(closed - ring)
    base = hole_count(ring)
    gaps = [piece for piece in fill.each() if hole_count(ring + db.Region(piece)) > base]
    if not gaps:
        # a ring broken in several places: no single fill closes it, so take
        # every fill inside a closed polygon that gained a loop
        for polygon in closed.each():
            inside = db.Region(polygon)
            if polygon.holes() > hole_count(ring & inside):
                gaps += list((fill & inside).each())

    # pieces that meet at one corner point: closing cannot fill a joint of
    # no width, so look for a vertex that is drawn twice
    seen = Counter()
    for polygon in ring.each():
        seen.update((point.x, point.y) for point in polygon.each_point_hull())
        for n in range(polygon.holes()):
            seen.update((point.x, point.y) for point in polygon.each_point_hole(n))
    joints = [db.Point(x, y) for (x, y), count in seen.items()
              if count > 1 and hole_count(ring + db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))) > base]
    return gaps, joints


def judge(gds_dir, name):
    layout, top = read_top(gds_dir / f"{name}.gds", name)
    dbu = layout.dbu

    # ring and loops
    ring = merged(layer_region(layout, top, TAP) & layer_region(layout, top, LI))
    licon = layer_region(layout, top, LICON)
    loops = [polygon for polygon in ring.each() if polygon.holes() > 0]

    # gates and resistor bodies
    poly = layer_region(layout, top, POLY)
    diff = layer_region(layout, top, DIFF)
    gates = poly & diff
    bodies = (poly & layer_region(layout, top, POLY_RES)) + (diff & layer_region(layout, top, DIFF_RES))
    devices = merged(gates + bodies)

    reasons = []
    broken = False
    if not loops:
        reasons.append("no closed ring")
        pieces = by_place(ring.each())
        if pieces:
            reasons += listed([f"open tap at {box_text(piece.bbox(), dbu)}" for piece in pieces],
                              "open pieces")
        else:
            reasons.append("no tap strapped by li")
        broken = True
    else:
        for loop in by_place(loops):
            if db.Region(loop).not_overlapping(licon).count():
                reasons.append(f"loop at {box_text(loop.bbox(), dbu)} holds no contact")

        holes = db.Region()
        for loop in loops:
            for hole in holes_of(loop):
                holes.insert(hole)
        # a device with any area outside the holes is out, so an edge that
        # touches the inner edge of the ring is still inside
        outside = by_place(devices.overlapping(devices - holes).each())
        if outside:
            reasons += listed([f"device at {box_text(device.bbox(), dbu)} outside every ring"
                               for device in outside], "devices outside")
            broken = True

    if broken:
        gaps, joints = find_gaps(ring, round(GAP_REACH / dbu))
        reasons += listed([f"gap at {box_text(gap.bbox(), dbu)}" for gap in by_place(gaps)], "gaps")
        reasons += listed([f"corner joint at ({um(joint.x, dbu)}, {um(joint.y, dbu)}) um"
                           for joint in sorted(joints, key=lambda point: (point.x, point.y))],
                          "corner joints")

    if reasons:
        return False, "FAIL, " + ", ".join(reasons)
    return True, f"pass, {len(loops)} closed loops, {devices.count()} devices inside"


def main(arguments):
    if len(arguments) < 2:
        print("usage: $PYTHON_EXE checks/ring.py GDSDIR CELL...", file=sys.stderr)
        return 2
    gds_dir = Path(arguments[0])
    failed = False
    for name in arguments[1:]:
        try:
            passed, text = judge(gds_dir, name)
        except Refusal as refusal:
            passed, text = False, f"FAIL, {refusal}"
        except Exception as error:
            # a crash of the check is a failure of the cell, never a pass
            passed, text = False, f"FAIL, check stopped: {type(error).__name__}: {error}"
        failed = failed or not passed
        print(f"ring {name}: {text}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
