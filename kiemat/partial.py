"""Partial inductance of straight Manhattan conductors.

Sources: the partial-inductance concept and the bar self term are A. E. Ruehli, "Inductance calculations in a
complex integrated circuit environment", IBM J. Res. Dev. 16 (1972), Section 3; the mutual inductance of two
parallel filaments with any offset along their axis is F. W. Grover, Inductance Calculations (1946), Chapter 5,
in the form M = mu0/(4 pi) [f(a2 - b1) + f(a1 - b2) - f(a1 - b1) - f(a2 - b2)] with
f(z) = z asinh(z/d) - sqrt(z^2 + d^2). A bar's self term is the filament formula at the geometric mean
distance of its cross-section from itself, 0.2235 (w + t) (Grover, Chapter 2). For a long bar this gives
mu0 l/(2 pi) [ln(2 l/(w + t)) + 0.498 + 0.2235 (w + t)/l], Ruehli's bar formula.
"""

import math
from dataclasses import dataclass

MU0 = 4e-7 * math.pi
GMD_RECTANGLE = 0.2235


class PartialError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    """A straight piece of a path. Lengths in um; the current runs from start to end along axis ('x' or 'y')
    at the fixed coordinate across it, and at height z (the middle of the metal)."""
    axis: str
    across: float
    start: float
    end: float
    z: float
    width: float
    thickness: float
    layer: str = ""

    def __post_init__(self):
        if self.axis not in ("x", "y"):
            raise PartialError(f"axis {self.axis!r} is neither x nor y")
        if not self.end != self.start:
            raise PartialError(f"a segment on {self.layer or 'a layer'} has no length")
        if not (self.width > 0 and self.thickness > 0):
            raise PartialError(f"a segment on {self.layer or 'a layer'} has width {self.width} and thickness {self.thickness}")

    @property
    def length(self):
        return abs(self.end - self.start)

    @property
    def sense(self):
        return 1 if self.end > self.start else -1


def _f(z, d):
    if d == 0:
        z = abs(z)
        return z * math.log(z) - z if z > 0 else 0.0
    return z * math.asinh(z / d) - math.hypot(z, d)


def filaments(a1, a2, b1, b2, d):
    """Mutual inductance in H of two parallel filaments on lines d um apart, spanning [a1, a2] and [b1, b2] um
    along the common axis, both currents running towards the larger coordinate. Two collinear filaments
    (d = 0) must not overlap."""
    if a2 <= a1 or b2 <= b1:
        raise PartialError("a filament runs backwards or has no length")
    if d < 0:
        raise PartialError("negative distance")
    if d == 0 and min(a2, b2) > max(a1, b1):
        raise PartialError("two collinear filaments overlap, so their mutual inductance is not finite")
    value = _f(a2 - b1, d) + _f(a1 - b2, d) - _f(a1 - b1, d) - _f(a2 - b2, d)
    # with d = 0 the ln(2/d) parts cancel, since |a2-b1| + |a1-b2| = |a1-b1| + |a2-b2| for apart filaments
    return MU0 / (4 * math.pi) * value * 1e-6


def self_partial(length, width, thickness):
    """Partial self-inductance in H of a straight bar, all in um."""
    if not (length > 0 and width > 0 and thickness > 0):
        raise PartialError(f"a bar of {length} x {width} x {thickness} um")
    return filaments(0.0, length, 0.0, length, GMD_RECTANGLE * (width + thickness))


def mutual(one, other):
    """Mutual partial inductance in H of two segments, signed by their senses. Crossing segments give 0."""
    if one is other:
        return self_partial(one.length, one.width, one.thickness)
    if one.axis != other.axis:
        return 0.0
    distance = math.hypot(one.across - other.across, one.z - other.z)
    a1, a2 = sorted((one.start, one.end))
    b1, b2 = sorted((other.start, other.end))
    if distance == 0 and min(a2, b2) > max(a1, b1):
        raise PartialError(f"two segments on {one.layer} overlap along {one.axis} = {one.across:g}")
    return one.sense * other.sense * filaments(a1, a2, b1, b2, distance)


def path_inductance(segments):
    """Partial self-inductance in H of a path of segments: the self terms and every mutual pair."""
    if not segments:
        raise PartialError("a path without segments")
    return sum(mutual(one, other) for one in segments for other in segments)


def inductance_matrix(paths):
    """Partial inductances in H between paths given as lists of segments; a segment object that two paths share
    counts with its self term in their mutual."""
    if not paths:
        raise PartialError("no paths")
    return [[sum(mutual(one, other) for one in first for other in second) for second in paths] for first in paths]
