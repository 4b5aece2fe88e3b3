"""Noise parameters of a two-port fitted to noise figures at known source admittances, by Lane's method."""

import dataclasses
import math
import numbers

import numpy as np

LEAST_POINTS = 4

# Largest condition number of the design matrix once each column is scaled to unit length. The figures come
# from ngspice with ten digits, so this still leaves about four good digits in the parameters.
CONDITION_LIMIT = 1e6


class FitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn: float
    yopt: complex

    @property
    def fmin_db(self):
        return 10 * math.log10(self.fmin)

    def factor(self, ys: complex) -> float:
        ys = complex(ys)
        if not (math.isfinite(ys.real) and math.isfinite(ys.imag)) or ys.real <= 0:
            raise FitError(f"source admittance {ys} S needs a finite, positive conductance")
        return self.fmin + self.rn / ys.real * abs(ys - self.yopt) ** 2


def _values(name, items, kind):
    try:
        items = list(items)
    except TypeError:
        raise FitError(f"{name} is not a sequence: {items!r}") from None
    for item in items:
        if isinstance(item, (bool, np.bool_)) or not isinstance(item, kind):
            raise FitError(f"{name}: {item!r} is not a number")
        value = complex(item)
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise FitError(f"{name}: {item!r} is not finite")
    return items


def _design(admittances):
    gs = np.array([complex(ys).real for ys in admittances])
    bs = np.array([complex(ys).imag for ys in admittances])
    return np.column_stack([np.ones_like(gs), gs + bs**2 / gs, 1 / gs, bs / gs])


def condition(admittances):
    """Condition number of Lane's design matrix with unit columns (infinite when singular)."""
    matrix = _design(admittances)
    norms = np.linalg.norm(matrix, axis=0)
    if not np.all(norms > 0):
        return math.inf
    singular = np.linalg.svd(matrix / norms, compute_uv=False)
    return math.inf if singular[-1] == 0 else float(singular[0] / singular[-1])


def fit(admittances, nf_db) -> NoiseParameters:
    """Fmin, Rn and Yopt from noise figures (dB) at four or more source admittances (S).

    R. Q. Lane, "The determination of device noise parameters", Proc. IEEE 57(8), 1969: F = A + B Gs +
    (C + B Bs^2 + D Bs) / Gs is linear in A to D, so an ordinary least-squares solve gives them, and
    Rn = B, Bopt = -D / 2B, Gopt = sqrt(4BC - D^2) / 2B, Fmin = A + 2 Rn Gopt.
    """
    admittances = _values("admittances", admittances, numbers.Number)
    nf_db = _values("nf_db", nf_db, numbers.Real)
    if len(admittances) != len(nf_db):
        raise FitError(f"{len(admittances)} admittances against {len(nf_db)} noise figures")
    if len(admittances) < LEAST_POINTS:
        raise FitError(f"{len(admittances)} source admittances; Lane's fit needs at least {LEAST_POINTS}")
    for ys in admittances:
        if complex(ys).real <= 0:
            raise FitError(f"source admittance {complex(ys)} S has no positive conductance")

    # Points on one line or one circle of the Ys plane make the matrix singular, because the circle's
    # equation divided by Gs is a linear relation between the four columns.
    number = condition(admittances)
    if not number <= CONDITION_LIMIT:
        raise FitError(f"the source admittances give a condition number of {number:.3g}, over {CONDITION_LIMIT:.0e}; "
                       "spread them off any one line or circle")

    factor = 10 ** (np.array(nf_db, dtype=float) / 10)
    matrix = _design(admittances)
    scale = np.linalg.norm(matrix, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, factor, rcond=None)
    if rank < 4:
        raise FitError(f"the design matrix has rank {rank}")
    a, b, c, d = solution / scale

    if not b > 0:
        raise FitError(f"fitted Rn = {b:.4g} ohm is not positive")
    square = 4 * b * c - d**2
    if not square >= 0:
        raise FitError(f"fitted Gopt^2 = {square / (4 * b * b):.4g} S^2 is negative")
    gopt = math.sqrt(square) / (2 * b)
    bopt = -d / (2 * b)
    fmin = a + 2 * b * gopt
    if not fmin >= 1:
        raise FitError(f"fitted Fmin = {fmin:.6g} is below 1")
    return NoiseParameters(float(fmin), float(b), complex(gopt, bopt))
