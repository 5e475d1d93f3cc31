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

# closing reach in um
GAP_REACH = 0.5
# boxes listed per reason
LISTED = 3

# least device to tap distance in um, from the DRC section of the kit's Magic
# technology file. a gate is held to the diffusion spacing, since a tap
# butting its diffusion must stay further off (poly.6, 0.3 um)
POLY_RES_SPACING = (0.48, "poly.9")
DIFF_SPACING = (0.27, "diff/tap.3")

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
        # fallback for several breaks
        for polygon in closed.each():
            inside = db.Region(polygon)
            if polygon.holes() > hole_count(ring & inside):
                gaps += list((fill & inside).each())

    # closing misses two pieces meeting at a corner, so a vertex drawn twice
    # is looked for
    seen = Counter()
    for polygon in ring.each():
        seen.update((point.x, point.y) for point in polygon.each_point_hull())
        for n in range(polygon.holes()):
            seen.update((point.x, point.y) for point in polygon.each_point_hole(n))
    joints = [db.Point(x, y) for (x, y), count in seen.items()
              if count > 1 and hole_count(ring + db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))) > base]
    return gaps, joints


def holes_region(loops):
    holes = db.Region()
    for loop in loops:
        for hole in holes_of(loop):
            holes.insert(hole)
    return holes


# a device touching the inner edge of the ring is still inside
def outside_of(loops, devices):
    return by_place(devices.overlapping(devices - holes_region(loops)).each())


# Magic erases the tap under a device drawn across the ring, so each device
# poly or diffusion that closes a loop with the gaps is added back, and the
# device can then be named
def mended_loops(ring, fills, extents):
    mended = merged(ring + fills)
    for extent in by_place(extents.interacting(mended).each()):
        tried = merged(mended + db.Region(extent))
        if hole_count(tried) > hole_count(mended):
            mended = tried
    return [polygon for polygon in mended.each() if polygon.holes() > 0]


def spacing_of(device, poly_bodies):
    if db.Region(device).interacting(poly_bodies).is_empty():
        return DIFF_SPACING
    return POLY_RES_SPACING


# (device, distance, limit, rule) tuples
def too_close(devices, poly_bodies, tap, dbu):
    # mode 5 keeps the sized tap's corners square, so it covers every point
    # within reach
    widest = round(max(POLY_RES_SPACING[0], DIFF_SPACING[0]) / dbu)
    near = devices.interacting(tap.sized(widest, widest, 5))
    found = []
    for device in by_place(near.each()):
        limit, rule = spacing_of(device, poly_bodies)
        region = db.Region(device)
        if not region.interacting(tap).is_empty():
            distance = 0
        else:
            pairs = region.separation_check(tap, round(limit / dbu), False, db.Metrics.Euclidian)
            distance = min((pair.distance() for pair in pairs.each()), default=None)
        if distance is not None:
            found.append((device, distance, limit, rule))
    return found


def judge(gds_dir, name):
    layout, top = read_top(gds_dir / f"{name}.gds", name)
    dbu = layout.dbu

    # ring and loops
    tap = layer_region(layout, top, TAP)
    ring = merged(tap & layer_region(layout, top, LI))
    licon = layer_region(layout, top, LICON)
    loops = [polygon for polygon in ring.each() if polygon.holes() > 0]

    # gates and resistor bodies
    poly = layer_region(layout, top, POLY)
    diff = layer_region(layout, top, DIFF)
    gates = poly & diff
    poly_bodies = poly & layer_region(layout, top, POLY_RES)
    bodies = poly_bodies + (diff & layer_region(layout, top, DIFF_RES))
    devices = merged(gates + bodies)

    reasons = []
    if loops:
        for loop in by_place(loops):
            if db.Region(loop).not_overlapping(licon).count():
                reasons.append(f"loop at {box_text(loop.bbox(), dbu)} holds no contact")
        outside = outside_of(loops, devices)
        broken = bool(outside)
    else:
        reasons.append("no closed ring")
        pieces = by_place(ring.each())
        if pieces:
            reasons += listed([f"open tap at {box_text(piece.bbox(), dbu)}" for piece in pieces],
                              "open pieces")
        else:
            reasons.append("no tap strapped by li")
        broken = True

    gaps, joints = [], []
    if broken:
        gaps, joints = find_gaps(ring, round(GAP_REACH / dbu))
    if not loops:
        fills = db.Region()
        for gap in gaps:
            fills.insert(gap)
        for joint in joints:
            fills.insert(db.Box(joint.x - 1, joint.y - 1, joint.x + 1, joint.y + 1))
        extents = merged(poly.interacting(devices) + diff.interacting(devices)).hulls()
        mended = mended_loops(ring, fills, extents)
        outside = outside_of(mended, devices) if mended else []

    reasons += listed([f"device at {box_text(device.bbox(), dbu)} outside every ring"
                       for device in outside], "devices outside")

    inside = devices.not_overlapping(db.Region(outside))
    reasons += listed([f"device at {box_text(device.bbox(), dbu)} {um(distance, dbu)} um from tap, "
                       f"less than the {limit} um of {rule}"
                       for device, distance, limit, rule in too_close(inside, poly_bodies, tap, dbu)],
                      "devices near a tap")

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
            # a crash fails the cell
            passed, text = False, f"FAIL, check stopped: {type(error).__name__}: {error}"
        failed = failed or not passed
        print(f"ring {name}: {text}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
