"""Lossy input networks in chain (ABCD) form, and the noise factor of a device behind one."""

import math

import numpy as np

from kiemat.noise import T0, EngineError

CELSIUS = 273.15


def series(z):
    return np.array([[1.0, z], [0.0, 1.0]], dtype=complex)


def shunt(y):
    return np.array([[1.0, 0.0], [y, 1.0]], dtype=complex)


def chain(*matrices):
    total = np.eye(2, dtype=complex)
    for matrix in matrices:
        total = total @ matrix
    return total


def capacitor(c, freq):
    if not c > 0:
        raise EngineError(f"capacitance {c!r} must be positive")
    return 1 / (2j * math.pi * freq * c)


def spiral_branch(spiral, freq):
    """Admittance to ground at one terminal: Cox/2 in series with Rsub parallel Csub, as models/inductor2.lib."""
    omega = 2 * math.pi * freq
    substrate = 1 / (1 / spiral.rsub + 1j * omega * spiral.csub)
    return 1 / (1 / (1j * omega * spiral.cox / 2) + substrate)


def spiral_series(spiral, freq, temp_c):
    """A spiral between two live nodes: its pi model as a two-port."""
    omega = 2 * math.pi * freq
    body = 1 / (1 / (spiral.resistance(freq, temp_c) + 1j * omega * spiral.inductance()) + 1j * omega * spiral.cp)
    branch = spiral_branch(spiral, freq)
    return chain(shunt(branch), series(body), shunt(branch))


def spiral_shunt(spiral, freq, temp_c):
    """A spiral from a live node to AC ground: its one-port as a shunt element."""
    return shunt(1 / spiral.impedance(freq, temp_c))


def source_view(matrix, source_ohm):
    """Impedance that the network presents at its output, and its available gain, from a source_ohm source."""
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    zout = (b + d * source_ohm) / (a + c * source_ohm)
    if zout.real <= 0:
        raise EngineError(f"the network presents {zout:.4g} ohm, no resistance")
    gain = source_ohm / (abs(a + c * source_ohm) ** 2 * zout.real)
    return zout, gain


def cascade_factor(device_noise, matrix, source_ohm, temp_c):
    """Noise factor of the passive network at temp_c, then the device at the source the network presents (Friis).

    A passive network at one temperature T has F = 1 + (T/T0)(1/Ga - 1) from a source at T0."""
    if not source_ohm > 0:
        raise EngineError(f"source {source_ohm!r} ohm")
    if not temp_c > -CELSIUS:
        raise EngineError(f"temp {temp_c!r} C")
    zout, gain = source_view(matrix, source_ohm)
    if not 0 < gain <= 1 + 1e-9:
        raise EngineError(f"available gain {gain:.6g} of a passive network")
    network = 1 + (temp_c + CELSIUS) / T0 * (1 / gain - 1)
    device = device_noise.factor(1 / zout)
    return network + (device - 1) / gain, 1 / zout, gain


def nf_db(factor):
    return 10 * math.log10(factor)
