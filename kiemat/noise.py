"""Two-port noise engine of the degenerated HBT input stage ("Two different LNA optimizing techniques", Section 2).

Base and collector shot noise and the thermal noise of rb are referred to the input as v_n and i_n (Eqs. 7 and 10),
solved on the nodes of the stage with Cbc kept and the output terminated by the cascode's 1/gm, and summed into a
2x2 chain correlation matrix (Hillbrand and Russer). Cex sits at the pins, outside rb, as the MIM of the block does,
and re is folded into the junction. The input admittance is Eq. 15 with the Miller factor of 2 and rb in series.
Cex and Le are then chosen so that the source the match presents, the conjugate of Yin, is Yopt (Eq. 18)."""

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0

# grid of the deviation f_d (Section 2.2), refined with scipy inside the cell around the least point
CEX_GRID = (0.0, 2e-12, 81)
LE_GRID = (0.0, 2e-9, 81)


class EngineError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Transistor:
    """Small-signal data of the input HBT at its bias (SI units, temp in C)."""

    gm: float
    gpi: float
    cpi: float
    cmu: float
    rb: float
    re: float
    ic: float
    ib: float
    temp: float = 27.0

    def __post_init__(self):
        for name in ("gm", "gpi", "cpi", "cmu", "ic", "ib"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise EngineError(f"{name} = {value!r} must be a positive number")
        for name in ("rb", "re"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise EngineError(f"{name} = {value!r} must be zero or a positive number")
        if not (math.isfinite(self.temp) and self.temp > -273.15):
            raise EngineError(f"temp = {self.temp!r} C")

    @property
    def degeneration(self):
        """1 + gm re: the emitter resistance folds into the junction as gm, gpi and Cpi over this factor."""
        return 1 + self.gm * self.re

    @classmethod
    def from_device(cls, device):
        return cls(device.gm, device.gpi, device.cpi, device.cmu, device.rb, device.re, device.ic, device.ib,
                   device.temp)


@dataclasses.dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn: float
    yopt: complex
    yc: complex

    @property
    def fmin_db(self):
        return 10 * math.log10(self.fmin)

    def factor(self, ys):
        """Noise factor at source admittance ys (Eq. 1)."""
        if ys.real <= 0:
            raise EngineError(f"source admittance {ys} has no conductance")
        return self.fmin + self.rn / ys.real * abs(ys - self.yopt) ** 2


def _check(freq, cex, le):
    for name, value in (("freq", freq), ("cex", cex), ("le", le)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise EngineError(f"{name} = {value!r} is not a number")
    if freq <= 0 or cex < 0 or le < 0:
        raise EngineError(f"freq {freq!r} must be positive, cex {cex!r} and le {le!r} not negative")


# nodes of the stage (Fig. 3 of the paper): base pin, internal base, emitter (top of Le), collector into the cascode
PIN, BASE, EMITTER, COLLECTOR = range(4)


def _nodal(device, freq, cex, le, with_cbc, source=None):
    """Nodal admittance matrix of the stage. rb joins the pin to the internal base; Cex sits at the pins, from the
    base pin to the emitter, as the MIM of the block does; the collector sees the cascode's 1/gm."""
    s = 2j * math.pi * freq
    fold = device.degeneration
    gm, gpi, cpi = device.gm / fold, device.gpi / fold, device.cpi / fold
    cbc = device.cmu if with_cbc else 0.0
    matrix = np.zeros((4, 4), dtype=complex)

    def branch(a, b, admittance):
        matrix[a, a] += admittance
        matrix[b, b] += admittance
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance

    def ground(a, admittance):
        matrix[a, a] += admittance

    branch(PIN, BASE, 1 / max(device.rb, 1e-6))
    branch(BASE, EMITTER, gpi + s * cpi)
    branch(BASE, COLLECTOR, s * cbc)
    branch(PIN, EMITTER, s * cex)
    ground(EMITTER, 1 / (s * le + 1e-6))
    ground(COLLECTOR, device.gm)
    # gm (v_base - v_emitter) from the collector to the emitter
    matrix[COLLECTOR, BASE] += gm
    matrix[COLLECTOR, EMITTER] -= gm
    matrix[EMITTER, BASE] -= gm
    matrix[EMITTER, EMITTER] += gm
    if source is not None:
        ground(PIN, source)
    return matrix


def _sources(device):
    """Noise current sources per hertz: (from node, to node, density). rb carries the thermal noise of rb + re."""
    thermal = 4 * BOLTZMANN * (device.temp + 273.15)
    rb = max(device.rb, 1e-6)
    return [(PIN, BASE, thermal * (device.rb + device.re) / rb ** 2),
            (BASE, EMITTER, 2 * CHARGE * device.ib),
            (COLLECTOR, EMITTER, 2 * CHARGE * device.ic)]


def _collector(matrix, injections):
    """Collector voltage for current injections {node: current} into the nodes."""
    vector = np.zeros(4, dtype=complex)
    for node, current in injections.items():
        vector[node] += current
    return np.linalg.solve(matrix, vector)[COLLECTOR]


def coefficients(device, freq, cex, le, with_cbc=True):
    """The input-referred v_n and i_n per unit of each noise source (Eqs. 7 and 10), solved on the nodes of the stage
    in place of the closed forms of Eq. 8: one row [v_n, i_n] for rb, base shot and collector shot noise."""
    _check(freq, cex, le)
    opened = _nodal(device, freq, cex, le, with_cbc)
    shorted = opened.copy()
    shorted[PIN, :] = 0
    shorted[:, PIN] = 0
    shorted[PIN, PIN] = 1

    # output per volt at the pin (input driven by a voltage) and per ampere into the pin (input open)
    drive = opened.copy()
    drive[PIN, :] = 0
    drive[PIN, PIN] = 1
    per_volt = _collector(drive, {PIN: 1.0})
    per_ampere = _collector(opened, {PIN: 1.0})

    rows = []
    for start, end, _ in _sources(device):
        injection = {start: -1.0, end: 1.0}
        rows.append((_collector(shorted, injection) / per_volt, _collector(opened, injection) / per_ampere))
    return rows


def correlation(device, freq, cex, le, with_cbc=True):
    """Chain correlation matrix [[v v*, v i*], [i v*, i i*]] per hertz: the sources are uncorrelated (tau_n = 0)."""
    matrix = np.zeros((2, 2), dtype=complex)
    for (voltage, current), (_, _, density) in zip(coefficients(device, freq, cex, le, with_cbc), _sources(device)):
        vector = np.array([voltage, current])
        matrix += density * np.outer(vector, vector.conj())
    return matrix


def direct_factor(device, freq, cex, le, ys, with_cbc=True):
    """Noise factor at source ys straight from the nodes, the source at 290 K: a check of the chain form."""
    _check(freq, cex, le)
    matrix = _nodal(device, freq, cex, le, with_cbc, source=ys)
    wanted = abs(_collector(matrix, {PIN: 1.0})) ** 2 * 4 * BOLTZMANN * T0 * ys.real
    own = sum(density * abs(_collector(matrix, {start: -1.0, end: 1.0})) ** 2
              for start, end, density in _sources(device))
    return 1 + own / wanted


def noise_parameters(device, freq, cex, le, with_cbc=True):
    """Fmin, Rn, Yopt and Yc from the correlation matrix (Eqs. 2 to 6), the source at 290 K."""
    matrix = correlation(device, freq, cex, le, with_cbc)
    voltage, cross, current = matrix[0, 0].real, matrix[1, 0], matrix[1, 1].real
    if voltage <= 0:
        raise EngineError("the input-referred noise voltage vanishes")
    yc = cross / voltage
    uncorrelated = current - abs(yc) ** 2 * voltage
    reference = 4 * BOLTZMANN * T0
    rn = voltage / reference
    gu = uncorrelated / reference
    square = gu / rn + yc.real ** 2
    if square < 0:
        raise EngineError(f"Gopt^2 = {square:g} is negative")
    gopt = math.sqrt(square)
    fmin = 1 + 2 * rn * (gopt + yc.real)
    return NoiseParameters(fmin, rn, complex(gopt, -yc.imag), complex(yc))


def input_impedance(device, freq, cex, le, with_cbc=True):
    """Zin at the base (Eq. 15 with the Miller factor of 2) for the junction with re folded in, plus rb in series."""
    _check(freq, cex, le)
    s = 2j * math.pi * freq
    fold = device.degeneration
    cbc = device.cmu if with_cbc else 0.0
    cbe = device.cpi / fold + cex
    gm, gpi = device.gm / fold, device.gpi / fold
    ze = s * le
    numerator = 1 + (s * cbe + gm) * ze
    denominator = gpi + s * (cbe + 2 * cbc) + s * cbc * gm * ze
    return device.rb + numerator / denominator


def input_admittance(device, freq, cex, le, with_cbc=True):
    return 1 / input_impedance(device, freq, cex, le, with_cbc)


def deviation(device, freq, cex, le, with_cbc=True):
    """f_d of Eq. 18 with the source the match presents, Gs + jBs = Gin - jBin (finding R1)."""
    yin = input_admittance(device, freq, cex, le, with_cbc)
    yopt = noise_parameters(device, freq, cex, le, with_cbc).yopt
    return (yin.real - yopt.real) ** 2 + (yin.imag + yopt.imag) ** 2


@dataclasses.dataclass(frozen=True)
class Optimum:
    cex: float
    le: float
    deviation: float
    noise: NoiseParameters
    yin: complex


def _axis(grid):
    low, high, count = grid
    if not (count >= 3 and high > low >= 0):
        raise EngineError(f"grid {grid!r}")
    return np.linspace(low, high, count)


def optimum(device, freq, cex_grid=CEX_GRID, le_grid=LE_GRID, with_cbc=True):
    """Cex and Le of least f_d: the grid's least point, refined inside its neighbouring cells. A least point on the
    edge of the grid is an error, because the optimum then lies outside it."""
    from scipy.optimize import minimize

    cexes, les = _axis(cex_grid), _axis(le_grid)
    values = np.array([[deviation(device, freq, cex, le, with_cbc) for le in les] for cex in cexes])
    if not np.all(np.isfinite(values)):
        raise EngineError("f_d is not finite somewhere on the grid")
    row, column = np.unravel_index(int(np.argmin(values)), values.shape)
    if row in (0, len(cexes) - 1) or column in (0, len(les) - 1):
        raise EngineError(f"the least f_d lies on the edge of the grid (Cex {cexes[row] * 1e12:.3g} pF, "
                          f"Le {les[column] * 1e9:.3g} nH), so the optimum is outside it")

    # refine in units of the grid step, which keeps the two variables of like size
    cex_step, le_step = cexes[1] - cexes[0], les[1] - les[0]
    start = np.array([cexes[row] / cex_step, les[column] / le_step])
    bounds = [(row - 1, row + 1), (column - 1, column + 1)]
    result = minimize(lambda x: deviation(device, freq, x[0] * cex_step, x[1] * le_step, with_cbc) * 1e6, start,
                      method="L-BFGS-B", bounds=bounds, options={"maxiter": 200})
    best = result.x if result.fun <= values[row, column] * 1e6 else start
    cex, le = float(best[0] * cex_step), float(best[1] * le_step)
    return Optimum(cex, le, deviation(device, freq, cex, le, with_cbc), noise_parameters(device, freq, cex, le, with_cbc),
                   complex(input_admittance(device, freq, cex, le, with_cbc)))


def input_match(yin, freq, source=50.0):
    """Series Cs from the source and shunt Lp at the base that bring yin to the source resistance.

    Needs Gin under 1/source; the shunt Lp leaves B' = -sqrt(G/Rs - G^2), whose series reactance Cs cancels."""
    omega = 2 * math.pi * freq
    conductance, susceptance = yin.real, yin.imag
    if not 0 < conductance < 1 / source:
        raise EngineError(f"Gin = {conductance * 1e3:.3g} mS can't be matched to {source:g} ohm by series C and shunt L")
    remaining = -math.sqrt(conductance / source - conductance ** 2)
    shunt = susceptance - remaining
    if shunt <= 0:
        raise EngineError(f"the base needs a shunt capacitance, not an inductance (Bin {susceptance * 1e3:.3g} mS)")
    lp = 1 / (omega * shunt)
    reactance = -remaining / (conductance ** 2 + remaining ** 2)
    cs = 1 / (omega * reactance)
    return cs, lp
