"""Placement model of the three IND markers on the RF floor plan: the core box of a trial."""

import functools
import math

TAN_PI_8 = math.tan(math.pi / 8)
SPIRAL_SPACE = 20.0  # least distance between IND markers
CHANNEL = 80.0  # between Lp and Le, holding Q1, Cex, Cs, C1 and the RF straps
STEP = 5.0  # Lc's left edge is tried every STEP um
TIE = 1e-9  # boxes within this fraction of the least area tie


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


def pick(tried):
    """Of (area, left, bottom) spots, those with the least box and of them the one furthest from Lp."""
    least = min(area for area, _, _ in tried)
    tied = [spot for spot in tried if spot[0] <= least * (1 + TIE)]
    return max(tied, key=lambda spot: (spot[1], -spot[2]))


@functools.lru_cache(maxsize=4096)
def place(lp_box, le_box, lc_box):
    """Lc's lower-left corner and the core box (left, bottom, width, height in um) with Lp at the origin, Le beside
    it past the channel, and Lc across the top: for each left edge its lowest clear spot, and of those the one with
    the least box, the furthest from Lp on a tie."""
    for name, box in (("Lp", lp_box), ("Le", le_box), ("Lc", lc_box)):
        if not (isinstance(box, (int, float)) and math.isfinite(box) and box > 0):
            raise PlacementError(f"{name} box {box!r} um")
    lower = [octagon(0.0, 0.0, lp_box), octagon(lp_box + CHANNEL, 0.0, le_box)]
    width = lp_box + CHANNEL + le_box
    height = max(lp_box, le_box)

    def clear(left, bottom):
        shape = octagon(left, bottom, lc_box)
        return all(distance(shape, other) >= SPIRAL_SPACE for other in lower)

    def lowest(left):
        low, high = 0.0, height + SPIRAL_SPACE
        while high - low > 0.25:
            middle = (low + high) / 2
            low, high = (low, middle) if clear(left, middle) else (middle, high)
        area = (max(width, left + lc_box) - min(0.0, left)) * max(height, high + lc_box)
        return area, left, high

    steps = int((width + lc_box / 2) / STEP) + 1
    _, left, bottom = pick([lowest(width - lc_box / 2 - step * STEP) for step in range(steps)])
    return left, bottom, max(width, left + lc_box) - min(0.0, left), max(height, bottom + lc_box)


def core(lp_box, le_box, lc_box):
    """The core box (width, height in um) of the three markers as placed."""
    return place(lp_box, le_box, lc_box)[2:]
