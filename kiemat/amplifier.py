"""Small-signal engine of the whole LNA: nodal analysis of the signal path with every noise source, no ngspice."""

import dataclasses
import math

import numpy as np

from kiemat import match, noise
from kiemat.noise import BOLTZMANN, CHARGE, T0, EngineError

CELSIUS = 273.15
SOURCE_OHM = 50.0
LOAD_OHM = 50.0


@dataclasses.dataclass(frozen=True)
class Transistor(noise.Transistor):
    """The input-stage device data with ccs, the collector-substrate capacitance, the parallel instances, and
    rbp, whose thermal noise ngspice 45's VBIC puts across re (design document, rbp noise in ngspice's VBIC)."""

    ccs: float = 0.0
    instances: int = 1
    rbp: float = math.inf

    def __post_init__(self):
        super().__post_init__()
        if not (math.isfinite(self.ccs) and self.ccs >= 0):
            raise EngineError(f"ccs = {self.ccs!r}")
        if self.instances not in (1, 2):
            raise EngineError(f"instances = {self.instances!r}: one or two")
        if not self.rbp > 0:
            raise EngineError(f"rbp = {self.rbp!r}")

    @classmethod
    def from_device(cls, device, ccs, instances=1, rbp=math.inf):
        return cls(device.gm, device.gpi, device.cpi, device.cmu, device.rb, device.re, device.ic, device.ib,
                   device.temp, ccs, instances, rbp)


@dataclasses.dataclass(frozen=True)
class Design:
    """Element values of one corner (F, ohm, spirals as kiemat.spiral.Spiral)."""

    cs: float
    cex: float
    c1: float
    cout: float
    c2: float
    r_l: float
    r_b: float
    r_b2: float
    r_cas: float
    lp: object
    le: object
    lc: object
    q1: Transistor
    q2: Transistor
    temp: float


class Nodes:
    """Nodal admittance matrix at one frequency, with the noise current sources between node pairs."""

    def __init__(self, names, temp):
        self.index = {name: number for number, name in enumerate(names)}
        self.matrix = np.zeros((len(names), len(names)), dtype=complex)
        self.sources = []  # (node a, node b, current density A^2/Hz)
        self.kelvin = temp + CELSIUS

    def _at(self, name):
        if name == "0":
            return None
        if name not in self.index:
            raise EngineError(f"no node {name!r}")
        return self.index[name]

    def admittance(self, a, b, y, noisy=True):
        first, second = self._at(a), self._at(b)
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if row is not None and column is not None:
                self.matrix[row, column] += sign * y
        if noisy and y.real > 0:
            self.sources.append((a, b, 4 * BOLTZMANN * self.kelvin * y.real))

    def transconductance(self, out, back, plus, minus, gm):
        """gm v(plus, minus) flows out of node out, through the element, into node back."""
        for row, sign_row in ((self._at(out), 1), (self._at(back), -1)):
            for column, sign_column in ((self._at(plus), 1), (self._at(minus), -1)):
                if row is not None and column is not None:
                    self.matrix[row, column] += sign_row * sign_column * gm

    def noise(self, a, b, density):
        self.sources.append((a, b, density))

    def vector(self, name):
        vector = np.zeros(len(self.index), dtype=complex)
        vector[self._at(name)] = 1.0
        return vector


def hbt(nodes, name, device, base, collector, emitter, omega):
    """Hybrid-pi with rb and re as elements, shot noise 2qIB and 2qIC at the internal nodes."""
    count = device.instances
    inner_base, inner_emitter = f"{name}.b", f"{name}.e"
    nodes.admittance(base, inner_base, complex(count / device.rb))
    nodes.admittance(inner_emitter, emitter, complex(count / device.re))
    nodes.admittance(inner_base, inner_emitter, complex(count * device.gpi, omega * count * device.cpi), noisy=False)
    nodes.admittance(inner_base, collector, 1j * omega * count * device.cmu)
    nodes.admittance(collector, "0", 1j * omega * count * device.ccs)
    nodes.transconductance(collector, inner_emitter, inner_base, inner_emitter, count * device.gm)
    nodes.noise(inner_base, inner_emitter, 2 * CHARGE * count * device.ib)
    nodes.noise(collector, inner_emitter, 2 * CHARGE * count * device.ic)
    nodes.noise(inner_emitter, emitter, 4 * BOLTZMANN * (device.temp + CELSIUS) * count / device.rbp)


def spiral(nodes, spiral_model, plus, minus, freq, temp):
    """The pi model of models/inductor2.lib between plus and minus, its substrate at ground."""
    omega = 2 * math.pi * freq
    series = spiral_model.resistance(freq, temp) + 1j * omega * spiral_model.inductance()
    nodes.admittance(plus, minus, 1 / series)
    nodes.admittance(plus, minus, 1j * omega * spiral_model.cp)
    branch = match.spiral_branch(spiral_model, freq)
    nodes.admittance(plus, "0", branch)
    nodes.admittance(minus, "0", branch)


NODES = ["in", "base1", "vb1", "e1", "mid", "b2", "vcas", "out", "rfout", "q1.b", "q1.e", "q2.b", "q2.e"]


def network(design, freq):
    """The signal path at freq: VCC, VSS and the bias nodes behind their capacitors are AC ground."""
    omega = 2 * math.pi * freq
    nodes = Nodes(NODES, design.temp)
    capacitor = lambda c: 1j * omega * c  # noqa: E731

    # input match and Q1
    nodes.admittance("in", "base1", capacitor(design.cs))
    spiral(nodes, design.lp, "base1", "vb1", freq, design.temp)
    nodes.admittance("vb1", "0", capacitor(design.c1))
    nodes.admittance("vb1", "0", complex(1 / design.r_b))
    hbt(nodes, "q1", design.q1, "base1", "mid", "e1", omega)
    nodes.admittance("base1", "e1", capacitor(design.cex))
    spiral(nodes, design.le, "e1", "0", freq, design.temp)

    # cascode and load
    hbt(nodes, "q2", design.q2, "b2", "out", "mid", omega)
    nodes.admittance("b2", "vcas", complex(1 / design.r_b2))
    nodes.admittance("vcas", "0", capacitor(design.c2))
    nodes.admittance("vcas", "0", complex(1 / design.r_cas))
    spiral(nodes, design.lc, "0", "out", freq, design.temp)
    nodes.admittance("out", "0", complex(1 / design.r_l))
    nodes.admittance("out", "rfout", capacitor(design.cout))
    return nodes


def scattering(nodes, freq):
    """S of the two ports "in" and "rfout" against 50 ohm: S = 2 G0 [(Y + G0)^-1] at the ports - 1, with the
    ports terminated so that a series element alone is no singular matrix."""
    if SOURCE_OHM != LOAD_OHM:
        raise EngineError("the ports must have one reference impedance")
    ports = [nodes.index["in"], nodes.index["rfout"]]
    terminated = nodes.matrix.copy()
    for port in ports:
        terminated[port, port] += 1 / SOURCE_OHM
    try:
        inverse = np.linalg.inv(terminated)
    except np.linalg.LinAlgError:
        raise EngineError(f"the network is singular at {freq:g} Hz") from None
    return 2 / SOURCE_OHM * inverse[np.ix_(ports, ports)] - np.eye(2)


def factor(nodes, freq):
    """Noise factor from a source at 290 K on "in" into a noiseless load on "rfout", as the noise bench has it."""
    nodes.admittance("in", "0", complex(1 / SOURCE_OHM), noisy=False)
    nodes.admittance("rfout", "0", complex(1 / LOAD_OHM), noisy=False)
    try:
        transfer = np.linalg.solve(nodes.matrix.T, nodes.vector("rfout"))
    except np.linalg.LinAlgError:
        raise EngineError(f"the network is singular at {freq:g} Hz") from None

    def gain(a, b):
        first = 0 if a == "0" else transfer[nodes.index[a]]
        second = 0 if b == "0" else transfer[nodes.index[b]]
        return abs(first - second) ** 2

    own = sum(density * gain(a, b) for a, b, density in nodes.sources)
    source = 4 * BOLTZMANN * T0 / SOURCE_OHM * gain("in", "0")
    if not source > 0:
        raise EngineError("no gain from the source to the output")
    return 1 + own / source


def s_parameters(design, freq):
    return scattering(network(design, freq), freq)


def noise_factor(design, freq):
    return factor(network(design, freq), freq)


@dataclasses.dataclass(frozen=True)
class Figures:
    nf_db: float
    s21_db: float
    s21_min_db: float
    s11_max_db: float
    s22_max_db: float


def figures(design, centre, band):
    """NF and S21 at the centre, and S21, S11 and S22 over the band's points."""
    scattering = [s_parameters(design, freq) for freq in band]
    db = lambda value: 20 * math.log10(abs(value))  # noqa: E731
    return Figures(10 * math.log10(noise_factor(design, centre)), db(s_parameters(design, centre)[1, 0]),
                   min(db(s[1, 0]) for s in scattering), max(db(s[0, 0]) for s in scattering),
                   max(db(s[1, 1]) for s in scattering))
