"""Shaeffer and Lee's route of the sizing ("Two different LNA optimizing techniques", Section 3, Eqs. 19 to 24)."""

import dataclasses
import math
import numbers

import numpy as np
from scipy import optimize

from kiemat import devices

# search box
CEX_BOUNDS = (0.0, 2e-12)
M_BOUNDS = (1.0, 40.0)
EMITTERS = range(1, 11)

# An optimum closer to a bound than this fraction of the range is taken as lying on it.
EDGE = 1e-4

CEX_POINTS, M_POINTS = 81, 40


class ShaefferError(Exception):
    pass


class EdgeError(ShaefferError):
    """The least F of the emitter sweep at Nx = 1 or 10. per_count holds every count's optimum."""

    def __init__(self, message, per_count):
        super().__init__(message)
        self.per_count = per_count


def _number(name, value, zero=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ShaefferError(f"{name} = {value!r} is not a finite number")
    if value < 0 or (value == 0 and not zero):
        raise ShaefferError(f"{name} = {value!r} must be {'zero or ' if zero else ''}above zero")
    return float(value)


def _bounds(name, bounds, zero):
    try:
        low, high = bounds
    except (TypeError, ValueError):
        raise ShaefferError(f"{name} bounds {bounds!r} are not a pair") from None
    low, high = _number(f"{name} low bound", low, zero), _number(f"{name} high bound", high)
    if not low < high:
        raise ShaefferError(f"{name} bounds {bounds!r} are empty")
    return low, high


@dataclasses.dataclass(frozen=True)
class Unit:
    """One unit of the multiplier: Cbe0, Cbc0 and rb0 per unit (F, ohm), beta, and gm (S) of the whole device.

    gm is held by the bias current for every m (Eq. 24), so the unit's own gm0 is gm/m."""

    cbe0: float
    cbc0: float
    rb0: float
    gm: float
    beta: float

    def __post_init__(self):
        for name in ("cbe0", "cbc0", "gm", "beta"):
            _number(name, getattr(self, name))
        _number("rb0", self.rb0, zero=True)

    @property
    def c0(self):
        return self.cbe0 + self.cbc0

    @classmethod
    def split(cls, cpi, cmu, rb, gm, beta, multiplier):
        """The unit of a device of `multiplier` units: capacitances divided by it, rb multiplied by it."""
        multiplier = _number("multiplier", multiplier)
        return cls(_number("cpi", cpi) / multiplier, _number("cmu", cmu) / multiplier,
                   _number("rb", rb, zero=True) * multiplier, gm, beta)

    @classmethod
    def from_device(cls, device):
        return cls.split(device.cpi, device.cmu, device.rb, device.gm, device.beta, device.nx)


@dataclasses.dataclass(frozen=True)
class Match:
    k: float
    wt: float
    le: float
    lb: float

    @property
    def inductance(self):
        return self.lb + self.le


def match(unit, freq, cex, m, rs=50.0):
    """K (Eq. 23), wT (Eq. 22), and Le and Lb from the input match (Eqs. 20 and 21)."""
    freq, rs = _number("freq", freq), _number("rs", rs)
    cex, m = _number("cex", cex, zero=True), _number("m", m)
    omega = 2 * math.pi * freq
    k = m * unit.c0 / (m * unit.c0 + cex)
    wt = unit.gm / m / unit.c0
    le = rs / (wt * k)
    lb = k / (omega ** 2 * m * unit.c0) - le
    return Match(k, wt, le, lb)


def noise_factor(unit, freq, cex, m, inductance, rs=50.0):
    """Eq. 19 at Lb + Le = inductance, K and wT from Eqs. 22 and 23."""
    freq, rs = _number("freq", freq), _number("rs", rs)
    cex, m = _number("cex", cex, zero=True), _number("m", m)
    inductance = _number("Lb + Le", inductance, zero=True)
    omega = 2 * math.pi * freq
    k = m * unit.c0 / (m * unit.c0 + cex)
    wt = unit.gm / m / unit.c0

    # The square is over the whole bracket, as printed. That form gives the paper's m = 5 and Cex 0.41 pF, and
    # squaring the two terms apart moves m to about 10.
    base = unit.rb0 / m * (1 - omega ** 2 * inductance * cex + (omega * cex * rs) ** 2) ** 2 / rs
    base_shot = unit.gm * rs / (2 * unit.beta) * (1 + (omega * inductance / rs) ** 2)
    collector_shot = unit.gm * rs / 2 * (omega / (k * wt)) ** 2
    detuning = (1 - omega ** 2 * inductance * m * unit.c0 / k) ** 2 / (2 * unit.gm * rs)
    return 1 + base + base_shot + collector_shot + detuning


def matched_factor(unit, freq, cex, m, rs=50.0):
    """Eq. 19 with Le and Lb eliminated by the match."""
    return noise_factor(unit, freq, cex, m, match(unit, freq, cex, m, rs).inductance, rs)


@dataclasses.dataclass(frozen=True)
class Optimum:
    factor: float
    cex: float
    m: float
    le: float
    lb: float
    k: float
    wt: float
    rb: float
    rb0: float

    @property
    def nf_db(self):
        return 10 * math.log10(self.factor)

    def figures(self):
        return {"f": self.factor, "nf_db": self.nf_db, "cex_pf": self.cex * 1e12, "m": self.m, "le_nh": self.le * 1e9,
                "lb_nh": self.lb * 1e9, "k": self.k, "wt_rad_s": self.wt, "ft_ghz": self.wt / (2 * math.pi * 1e9),
                "rb_ohm": self.rb, "rb0_ohm": self.rb0}


def _inside(value, low, high):
    margin = EDGE * (high - low)
    return low + margin < value < high - margin


def _result(unit, freq, cex, m, rs):
    found = match(unit, freq, cex, m, rs)
    if found.lb < 0:
        raise ShaefferError(f"Lb = {found.lb * 1e9:.3g} nH at Cex {cex * 1e12:.3g} pF, m = {m:.3g}: "
                            f"Le alone is above the resonance")
    return Optimum(matched_factor(unit, freq, cex, m, rs), cex, m, found.le, found.lb, found.k, found.wt,
                   unit.rb0 / m, unit.rb0)


def _refine(objective, start, bounds):
    result = optimize.minimize(objective, start, method="L-BFGS-B", bounds=bounds,
                               options={"maxiter": 500, "ftol": 1e-15, "gtol": 1e-12})
    return result.x if result.fun <= objective(start) else np.asarray(start, dtype=float)


def optimum(unit, freq, rs=50.0, cex_bounds=CEX_BOUNDS, m_bounds=M_BOUNDS):
    """Cex and a continuous m of least matched F, from the least point of a grid refined by L-BFGS-B."""
    freq, rs = _number("freq", freq), _number("rs", rs)
    cex_low, cex_high = _bounds("Cex", cex_bounds, zero=True)
    m_low, m_high = _bounds("m", m_bounds, zero=False)
    if unit.rb0 == 0:
        raise ShaefferError("with rb0 = 0, Eq. 19 fixes only m C0 + Cex, not m and Cex apart")

    # Cex in pF keeps both variables of like size
    def objective(x):
        return matched_factor(unit, freq, x[0] * 1e-12, x[1], rs)

    cexes = np.linspace(cex_low, cex_high, CEX_POINTS) * 1e12
    ms = np.linspace(m_low, m_high, M_POINTS)
    values = np.array([[objective((cex, m)) for m in ms] for cex in cexes])
    if not np.all(np.isfinite(values)):
        raise ShaefferError("F is not finite somewhere on the grid")
    row, column = np.unravel_index(int(np.argmin(values)), values.shape)
    best = _refine(objective, [cexes[row], ms[column]], [(cex_low * 1e12, cex_high * 1e12), (m_low, m_high)])
    cex, m = float(best[0]) * 1e-12, float(best[1])

    if not _inside(cex, cex_low, cex_high) or not _inside(m, m_low, m_high):
        raise ShaefferError(f"the least F ({10 * math.log10(objective(best)):.3f} dB) lies on a bound, at "
                            f"Cex {cex * 1e12:.4g} pF (bounds {cex_low * 1e12:g} to {cex_high * 1e12:g} pF) and "
                            f"m = {m:.4g} (bounds {m_low:g} to {m_high:g}), so the optimum is outside them")
    return _result(unit, freq, cex, m, rs)


def optimum_at(unit, freq, m, rs=50.0, cex_bounds=CEX_BOUNDS):
    """Cex of least F at a fixed multiplier m."""
    freq, rs, m = _number("freq", freq), _number("rs", rs), _number("m", m)
    cex_low, cex_high = _bounds("Cex", cex_bounds, zero=True)

    def objective(x):
        return matched_factor(unit, freq, x[0] * 1e-12, m, rs)

    cexes = np.linspace(cex_low, cex_high, CEX_POINTS) * 1e12
    values = np.array([objective((cex,)) for cex in cexes])
    if not np.all(np.isfinite(values)):
        raise ShaefferError(f"F is not finite somewhere on the grid at m = {m:g}")
    best = _refine(objective, [cexes[int(np.argmin(values))]], [(cex_low * 1e12, cex_high * 1e12)])
    cex = float(best[0]) * 1e-12
    if not _inside(cex, cex_low, cex_high):
        raise ShaefferError(f"at m = {m:g} the least F ({10 * math.log10(objective(best)):.3f} dB) lies at "
                            f"Cex {cex * 1e12:.4g} pF, on a bound of {cex_low * 1e12:g} to {cex_high * 1e12:g} pF")
    return _result(unit, freq, cex, m, rs)


@dataclasses.dataclass(frozen=True)
class Sweep:
    best: Optimum
    device: devices.Device
    per_count: dict


def emitter_sweep(ic, vce, corner, freq, rs=50.0, folder=None, characterise=None, cex_bounds=CEX_BOUNDS):
    """SG13G2: m is the emitter count Nx of one npn13G2. Each count is characterised at ic and vce, since the
    per-emitter figures move with current density, and Cex is optimised at each. The least F at Nx = 1 or 10 is an
    error, because the card holds no count beyond them."""
    characterise = characterise or devices.characterise
    per_count, found = {}, {}
    for count in EMITTERS:
        device = characterise(count, ic, vce, corner, folder)
        if device.nx != count:
            raise ShaefferError(f"asked for Nx = {count}, got a device with Nx = {device.nx}")
        found[count] = device
        per_count[count] = optimum_at(Unit.from_device(device), freq, count, rs, cex_bounds)

    best = min(per_count, key=lambda count: per_count[count].factor)
    if best in (EMITTERS[0], EMITTERS[-1]):
        neighbour = best + 1 if best == EMITTERS[0] else best - 1
        at_bound, beside = per_count[best], per_count[neighbour]
        raise EdgeError(f"the least F lies at Nx = {best}, the end of the card's {EMITTERS[0]} to {EMITTERS[-1]}: "
                        f"F {at_bound.factor:.6f} ({at_bound.nf_db:.4f} dB, Cex {at_bound.cex * 1e12:.3f} pF) against "
                        f"F {beside.factor:.6f} ({beside.nf_db:.4f} dB, Cex {beside.cex * 1e12:.3f} pF) at "
                        f"Nx = {neighbour}, so the optimum is outside the range", per_count)
    return Sweep(per_count[best], found[best], per_count)
