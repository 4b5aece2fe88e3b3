"""Lossy input networks and the cascaded noise factor, against hand figures and an ngspice .noise run."""

import math
from pathlib import Path

import pytest
from test_spiral import ngspice, printed

from kiemat import match
from kiemat.noise import BOLTZMANN, EngineError, NoiseParameters
from kiemat.spiral import Spiral

F0 = 2.44e9
RS = 50.0
LIBRARY = Path(__file__).resolve().parents[1] / "models" / "inductor2.lib"
NOISELESS = NoiseParameters(1.0, 0.0, complex(0.02, 0.0), 0j)


def test_series_resistor_at_t0():
    # 10 ohm at 290 K before a noiseless device: F = 1 + R/Rs = 1.2
    factor, ys, gain = match.cascade_factor(NOISELESS, match.series(10.0), RS, 290.0 - 273.15)
    assert factor == pytest.approx(1.2, rel=1e-12, abs=0)
    assert gain == pytest.approx(50 / 60, rel=1e-12, abs=0)
    assert ys == pytest.approx(1 / 60, rel=1e-12, abs=0)


def test_shunt_conductance_hot():
    # 1 mS to ground at 85 C: Ga = 1 / (1 + G Rs), F = 1 + (358.15 / 290) G Rs = 1.06175
    factor, _, gain = match.cascade_factor(NOISELESS, match.shunt(1e-3), RS, 85.0)
    assert gain == pytest.approx(1 / 1.05, rel=1e-12, abs=0)
    assert factor == pytest.approx(1 + 358.15 / 290 * 0.05, rel=1e-12, abs=0)
    # the other temperature or twice the loss would show
    assert abs(factor - 1.05) > 0.01 and abs(factor - (1 + 2 * 358.15 / 290 * 0.05)) > 0.01


def test_lossless_network_moves_only_the_source():
    # an ideal series inductor: F is the device's at 50 + j omega L
    device = NoiseParameters(1.2, 10.0, complex(0.01, -0.01), 0j)
    z = 2j * math.pi * F0 * 3e-9
    factor, ys, gain = match.cascade_factor(device, match.series(z), RS, 27.0)
    assert gain == pytest.approx(1.0, rel=1e-12, abs=0)
    assert factor == pytest.approx(device.factor(1 / (RS + z)), rel=1e-12, abs=0)


def test_devices_noise_divided_by_the_gain():
    # 10 ohm before a device of F 2 at 60 ohm: 1.2 + (F_dev - 1) / Ga
    device = NoiseParameters(2.0, 0.0, complex(1 / 60, 0.0), 0j)
    factor, _, _ = match.cascade_factor(device, match.series(10.0), RS, 290.0 - 273.15)
    assert factor == pytest.approx(1.2 + 1.0 * 60 / 50, rel=1e-12, abs=0)


def test_chain_order():
    # series then shunt differs from shunt then series
    first = match.chain(match.series(10.0), match.shunt(1e-3))
    second = match.chain(match.shunt(1e-3), match.series(10.0))
    assert first[0, 0] == pytest.approx(1.01) and second[0, 0] == pytest.approx(1.0)
    assert first[1, 1] == pytest.approx(1.0) and second[1, 1] == pytest.approx(1.01)


@pytest.mark.parametrize("bad", [
    lambda: match.cascade_factor(NOISELESS, match.series(10.0), 0.0, 27.0),
    lambda: match.cascade_factor(NOISELESS, match.series(10.0), RS, -300.0),
    lambda: match.cascade_factor(NOISELESS, match.series(-80.0), RS, 27.0),
    lambda: match.cascade_factor(NOISELESS, match.series(-10.0), RS, 27.0),
    lambda: match.capacitor(0.0, F0),
    lambda: match.capacitor(-1e-12, F0),
])
def test_bad_networks_fail(bad):
    with pytest.raises(EngineError):
        bad()


@pytest.mark.parametrize("place", ["series", "shunt"])
def test_spiral_network_against_ngspice(tmp_path, place):
    # the spiral pi model as the network, a noiseless 50 ohm load: NF from the input-referred noise of .noise
    spiral = Spiral(8.0, 2.1, 170.0, 4)
    params = spiral.spice_params()
    temp_c = 85.0
    if place == "series":
        network = match.spiral_series(spiral, F0, temp_c)
        body = "XL in out 0 inductor2"
    else:
        network = match.chain(match.series(match.capacitor(1e-12, F0)), match.spiral_shunt(spiral, F0, temp_c))
        body = "C1 in out 1p\nXL out 0 0 inductor2"
    deck = f"""* spiral network noise
.include {LIBRARY}
V1 src 0 dc 0 ac 1
RS src in 50 noisy=0
{body} w={params['w']} s={params['s']} d={params['d']} nr_r={params['nr_r']}
RL out 0 1e12 noisy=0
.options temp={temp_c}
.control
set num_threads=1
set numdgt=10
noise v(out) V1 lin 1 {F0:g} {F0:g}
print inoise_spectrum
.endc
.end
"""
    density = printed(ngspice(tmp_path / place, deck), "inoise_spectrum")
    spice = 1 + density ** 2 / (4 * BOLTZMANN * 290 * RS)
    # an open load: the device's Rn = 0 and Fmin = 1 leave the network's own noise
    factor, _, _ = match.cascade_factor(NoiseParameters(1.0, 0.0, complex(1e-9, 0.0), 0j), network, RS, temp_c)
    assert factor == pytest.approx(spice, rel=0.01, abs=0)
    # the network at 27 C, or twice its excess noise, would miss by more than the tolerance
    cold, _, _ = match.cascade_factor(NoiseParameters(1.0, 0.0, complex(1e-9, 0.0), 0j), network, RS, 27.0)
    assert abs(cold / spice - 1) > 0.02
    assert abs((2 * factor - 1) / spice - 1) > 0.02
