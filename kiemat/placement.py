"""Placement model of the block's spirals, as layout/lna.py places their IND markers: the core box from three boxes."""

import functools
import math

TAN_PI_8 = math.tan(math.pi / 8)
SPIRAL_SPACE = 20.0  # least distance between IND markers, as the layout
CHANNEL = 25.71  # between Lp and Le, set by the lead pads and Q1 (the first cut, Nx = 10)
STEP = 5.0  # Lc's left edge is tried every STEP um
EDGE = 0.45  # the port pads reach this far past Le's marker


class PlacementError(Exception):
    pass


def octagon(left, bottom, width):
    cut = width * (1 - TAN_PI_8) / 2
    right, top = left + width, bottom + width
    return [(left + cut, bottom), (right - cut, bottom), (right, bottom + cut), (right, top - cut),
            (right - cut, top), (left + cut, top), (left, top - cut), (left, bottom + cut)]


def _segment_distance(point, start, end):
    (px, py), (ax, ay), (bx, by) = point, start, end
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def _overlap(first, second):
    # separating axes of two convex polygons
    for polygon in (first, second):
        for index in range(len(polygon)):
            (ax, ay), (bx, by) = polygon[index], polygon[(index + 1) % len(polygon)]
            normal = (ay - by, bx - ax)
            one = [normal[0] * x + normal[1] * y for x, y in first]
            two = [normal[0] * x + normal[1] * y for x, y in second]
            if max(one) < min(two) or max(two) < min(one):
                return False
    return True


def distance(first, second):
    if _overlap(first, second):
        return 0.0
    edges = lambda polygon: [(polygon[i], polygon[(i + 1) % len(polygon)]) for i in range(len(polygon))]  # noqa: E731
    return min(min(_segment_distance(point, *edge) for point in first for edge in edges(second)),
               min(_segment_distance(point, *edge) for point in second for edge in edges(first)))


@functools.lru_cache(maxsize=4096)
def core(lp_box, le_box, lc_box):
    """The core box (width, height in um) with Lp at the origin, Le beside it past the channel, and Lc across the
    top: for each left edge its lowest clear spot, and of those the one with the least box."""
    for name, box in (("Lp", lp_box), ("Le", le_box), ("Lc", lc_box)):
        if not (isinstance(box, (int, float)) and math.isfinite(box) and box > 0):
            raise PlacementError(f"{name} box {box!r} um")
    lower = [octagon(0.0, 0.0, lp_box), octagon(lp_box + CHANNEL, 0.0, le_box)]
    width = lp_box + CHANNEL + le_box
    height = max(lp_box, le_box)

    def clear(left, bottom):
        shape = octagon(left, bottom, lc_box)
        return all(distance(shape, other) >= SPIRAL_SPACE for other in lower)

    best = None
    steps = int((width + lc_box / 2) / STEP) + 1
    for step in range(steps):
        left = width - lc_box / 2 - step * STEP
        low, high = 0.0, height + SPIRAL_SPACE
        while high - low > 0.25:
            middle = (low + high) / 2
            low, high = (low, middle) if clear(left, middle) else (middle, high)
        box = (max(width, left + lc_box) - min(0.0, left) + EDGE, max(height, high + lc_box))
        if best is None or box[0] * box[1] < best[0] * best[1]:
            best = box
    return best
