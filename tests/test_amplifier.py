"""Amplifier engine: nodal stamps against hand figures, and the whole first cut against ngspice."""

import math

import pytest

from kiemat import amplifier, confirm
from kiemat.noise import EngineError

F0 = 2.44e9


def two_port(temp=16.85):
    return amplifier.Nodes(["in", "rfout"], temp)


def test_series_resistor_by_hand():
    # 20 ohm from port to port: S21 = 2 Z0 / (2 Z0 + R), S11 = R / (2 Z0 + R), F = 1 + (T/T0) R / Rs
    nodes = two_port(85.0)
    nodes.admittance("in", "rfout", complex(1 / 20.0))
    s = amplifier.scattering(nodes, F0)
    assert s[1, 0] == pytest.approx(100 / 120, rel=1e-12, abs=0)
    assert s[0, 0] == pytest.approx(20 / 120, rel=1e-12, abs=0)
    assert amplifier.factor(nodes, F0) == pytest.approx(1 + 358.15 / 290 * 20 / 50, rel=1e-12, abs=0)


def test_shunt_resistor_by_hand():
    # 200 ohm to ground at the joined ports: source noise and the resistor's split alike, F = 1 + (T/T0) Rs/R
    nodes = amplifier.Nodes(["in", "rfout"], 16.85)
    nodes.admittance("in", "rfout", complex(1e6))
    nodes.admittance("in", "0", complex(1 / 200.0))
    assert amplifier.factor(nodes, F0) == pytest.approx(1 + 50 / 200, rel=1e-5, abs=0)


def test_transconductance_direction():
    # gm v(in) drawn out of rfout: with both ports at 50 ohm, S21 = -2 gm Z0
    nodes = two_port()
    nodes.admittance("in", "0", complex(1e-6), noisy=False)
    nodes.admittance("rfout", "0", complex(1e-6), noisy=False)
    nodes.transconductance("rfout", "0", "in", "0", 0.04)
    s = amplifier.scattering(nodes, F0)
    assert s[1, 0].real == pytest.approx(-2 * 0.04 * 50, rel=1e-4, abs=0)
    assert abs(s[0, 1]) < 1e-9


def test_noiseless_and_unknown_nodes():
    nodes = two_port()
    with pytest.raises(EngineError, match="no node"):
        nodes.admittance("in", "nowhere", complex(1.0))
    nodes.admittance("in", "rfout", complex(1 / 20.0), noisy=False)
    assert amplifier.factor(nodes, F0) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("field, value", [("gm", 0.0), ("rb", -1.0), ("ccs", float("nan")), ("instances", 3)])
def test_bad_transistor(field, value):
    values = dict(gm=0.05, gpi=5e-5, cpi=4e-14, cmu=2e-14, rb=12.0, re=3.0, ic=1.3e-3, ib=1.3e-6, ccs=8e-15,
                  temp=27.0, instances=1)
    values[field] = value
    with pytest.raises(EngineError):
        amplifier.Transistor(**values)


def test_first_cut_against_ngspice(tmp_path):
    # the engine on the schematic's own bias against the sp and noise benches at one corner
    rows = confirm.compare("design/lna.sized.toml", "cells/lna.spice", ["slow_85"], tmp_path)
    engine, spice = rows["slow_85"]
    assert engine.nf_db == pytest.approx(spice.nf_db, abs=0.3)
    assert engine.s21_min_db == pytest.approx(spice.s21_min_db, abs=1.0)
    assert engine.s11_max_db == pytest.approx(spice.s11_max_db, abs=1.0)
    # a factor of 2 in the noise or a lost 6 dB of gain would show
    assert abs(10 * math.log10(2 * 10 ** (engine.nf_db / 10) - 1) - spice.nf_db) > 0.3


def stand_in_design(rbp):
    from kiemat.spiral import Spiral

    device = amplifier.Transistor(0.05, 8e-5, 38e-15, 20e-15, 12.0, 3.0, 1.3e-3, 1.3e-6, 27.0, 8e-15, 1, rbp)
    return amplifier.Design(cs=0.8e-12, cex=0.3e-12, c1=5e-12, cout=0.3e-12, c2=3e-12, r_l=5e3, r_b=2e3, r_b2=1e3,
                            r_cas=12e3, lp=Spiral(8, 2.1, 170, 4), le=Spiral(6, 2.1, 100, 3),
                            lc=Spiral(8, 2.1, 190, 5), q1=device, q2=device, temp=27.0)


def test_rbp_noise_is_thermal_and_scales_as_one_over_rbp():
    # ngspice's VBIC puts rbp's 4kT/rbp across re: the excess noise factor doubles when rbp halves
    without = amplifier.noise_factor(stand_in_design(math.inf), F0)
    once = amplifier.noise_factor(stand_in_design(2.2), F0) - without
    twice = amplifier.noise_factor(stand_in_design(1.1), F0) - without
    assert once > 0
    assert twice == pytest.approx(2 * once, rel=1e-9, abs=0)
