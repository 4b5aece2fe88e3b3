import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kiemat import noise

FIXTURES = Path(__file__).resolve().parent / "fixtures"
CASES = Path(__file__).resolve().parent / "cases"
PAPER = tomllib.loads((FIXTURES / "paper_table2.toml").read_text())

# The paper gives no rb. We take 10 ohm (finding R1 of the design review used the same), re 0, and 17 C so
# that the rb noise sits at 290 K.
RB = 10.0


def paper(rb=RB, **changes):
    part = PAPER["transistor"]
    values = dict(gm=part["gm"], gpi=part["gpi"], cpi=part["cpi"], cmu=part["cmu"], rb=rb, re=0.0, ic=part["ic"],
                  ib=part["ic"] / part["beta_dc"], temp=16.85)
    values.update(changes)
    return noise.Transistor(**values)


FREQ = PAPER["design"]["freq"]


# the paper's transistor

@pytest.fixture(scope="module")
def best():
    return noise.optimum(paper(), FREQ)


def test_optimum_inside_the_grid(best):
    assert 0 < best.cex < noise.CEX_GRID[1] and 0 < best.le < noise.LE_GRID[1]
    assert best.deviation < 1e-12


def test_match_presents_the_conjugate(best):
    # Bin and Bopt of opposite sign, and the conjugate of Yin as source gives Fmin (finding R1)
    assert best.yin.imag * best.noise.yopt.imag < 0
    at_conjugate = 10 * math.log10(best.noise.factor(best.yin.conjugate()))
    assert abs(at_conjugate - best.noise.fmin_db) < 0.1


def test_same_source_sign_would_miss(best):
    # Gs + jBs = Gin + jBin, the first engine's error, sits far from Yopt
    assert abs(best.yin - best.noise.yopt) > 10 * abs(best.yin.conjugate() - best.noise.yopt)


def test_base_impedance_of_eq15_against_the_paper():
    # Eq. 15 alone has no rb: at Cex 0.42 pF, Le 0.9 nH, 2.4 GHz it gives 62.4 - j93.5 ohm against 58.9 - j93.3
    design = PAPER["design"]
    zin = noise.input_impedance(paper(rb=0.0), FREQ, design["cex"], design["le"])
    quoted = complex(design["zin_real"], design["zin_imag"])
    assert abs(zin.real / quoted.real - 1) < 0.10
    assert abs(zin.imag / quoted.imag - 1) < 0.10


def test_single_transistor_against_eq14():
    # Le = 0, Cex = 0 and Cbc dropped: the engine against the closed form of Eq. 14 with C = Cpi. F - 1 is 0.107
    # against 0.093, Gopt 2.29 against 2.24 mS, Bopt -1.02 against -0.98 mS; a factor 2 or a sign would show.
    part = PAPER["transistor"]
    gm, beta, c = part["gm"], part["beta_dc"], part["cpi"]
    omega = 2 * math.pi * FREQ
    fmin = 1 + math.sqrt((1 + 2 * gm * RB) / beta + 2 * omega ** 2 * c ** 2 * gm * RB / gm ** 2)
    gopt = math.sqrt(gm ** 2 / (beta * (1 + 2 * gm * RB)) + 2 * omega ** 2 * c ** 2 * gm * RB / (1 + 2 * gm * RB) ** 2)
    bopt = -omega * c / (1 + 2 * gm * RB)
    found = noise.noise_parameters(paper(), FREQ, 0.0, 0.0, with_cbc=False)
    assert (found.fmin - 1) / (fmin - 1) == pytest.approx(1, abs=0.2)
    assert found.yopt.real / gopt == pytest.approx(1, abs=0.1)
    assert found.yopt.imag / bopt == pytest.approx(1, abs=0.1)


# the algebra

@pytest.mark.parametrize("cex, le", [(0.0, 0.0), (0.3e-12, 1.5e-9), (1e-12, 0.5e-9)])
def test_correlation_matrix_is_hermitian_and_positive(cex, le):
    matrix = noise.correlation(paper(), FREQ, cex, le)
    assert np.allclose(matrix, matrix.conj().T, rtol=1e-12, atol=0)
    assert np.all(np.linalg.eigvalsh(matrix) >= -1e-12 * abs(matrix).max())


def test_noise_factor_is_least_at_yopt():
    found = noise.noise_parameters(paper(), FREQ, 0.3e-12, 1.5e-9)
    assert found.factor(found.yopt) == pytest.approx(found.fmin, rel=1e-12, abs=0)
    for step in (1 + 0.1j, 1 - 0.1j, 0.9, 1.1):
        assert found.factor(found.yopt * step) > found.fmin


def test_noise_factor_from_the_matrix_directly():
    # F = 1 + |i_n + Ys v_n|^2 / (4 k T0 Gs), from the matrix, against the noise parameters at two sources
    matrix = noise.correlation(paper(), FREQ, 0.3e-12, 1.5e-9)
    found = noise.noise_parameters(paper(), FREQ, 0.3e-12, 1.5e-9)
    for ys in (0.02 + 0.01j, 0.005 - 0.004j):
        vector = np.array([ys, 1.0])
        direct = 1 + (vector @ matrix @ vector.conj()).real / (4 * noise.BOLTZMANN * noise.T0 * ys.real)
        assert found.factor(ys) == pytest.approx(direct, rel=1e-9, abs=0)


def test_rb_noise_and_shot_noise_both_count():
    quiet = noise.noise_parameters(paper(rb=0.0), FREQ, 0.3e-12, 1.5e-9)
    noisy = noise.noise_parameters(paper(rb=20.0), FREQ, 0.3e-12, 1.5e-9)
    assert noisy.fmin > quiet.fmin > 1


def test_cbc_changes_the_input_admittance():
    with_cbc = noise.input_admittance(paper(), FREQ, 0.1e-12, 1.5e-9)
    without = noise.input_admittance(paper(), FREQ, 0.1e-12, 1.5e-9, with_cbc=False)
    assert abs(with_cbc.imag / without.imag - 1) > 0.1


def test_input_admittance_at_low_frequency_is_the_input_capacitance():
    # at 10 MHz with Le = 0 and re = rb = 0, Im Yin is omega (Cpi + Cex + 2 Cmu) by the Miller factor of 2
    device = paper(rb=0.0)
    found = noise.input_admittance(device, 1e7, 0.2e-12, 0.0)
    assert found.imag / (2 * math.pi * 1e7) == pytest.approx(125e-15 + 0.2e-12 + 2 * 49e-15, rel=1e-6, abs=0)
    assert found.real == pytest.approx(178e-6, rel=1e-6, abs=0)


# failures

def test_optimum_on_the_grid_edge_fails():
    with pytest.raises(noise.EngineError, match="edge of the grid"):
        noise.optimum(paper(), FREQ, le_grid=(0.0, 0.3e-9, 11))
    with pytest.raises(noise.EngineError, match="edge of the grid"):
        noise.optimum(paper(), FREQ, cex_grid=(0.2e-12, 2e-12, 11))


@pytest.mark.parametrize("changes", [dict(gm=-1e-3), dict(cpi=float("nan")), dict(rb=-1.0), dict(ib=0.0),
                                     dict(gm="0.04"), dict(temp=-300.0)])
def test_garbled_transistor_fails(changes):
    with pytest.raises(noise.EngineError):
        paper(**changes)


@pytest.mark.parametrize("freq, cex, le", [(0.0, 0.1e-12, 1e-9), (FREQ, -1e-12, 1e-9), (FREQ, 0.1e-12, float("nan"))])
def test_garbled_point_fails(freq, cex, le):
    with pytest.raises(noise.EngineError):
        noise.noise_parameters(paper(), freq, cex, le)


# input match

@pytest.mark.parametrize("yin", [0.008 + 0.006j, 0.012 + 0.002j, 0.004 - 0.001j])
def test_input_match_reaches_the_source(yin):
    cs, lp = noise.input_match(yin, 2.44e9)
    omega = 2 * math.pi * 2.44e9
    z = 1 / (1j * omega * cs) + 1 / (yin + 1 / (1j * omega * lp))
    assert z.real == pytest.approx(50.0, rel=1e-9, abs=0)
    assert abs(z.imag) < 1e-9 * 50


@pytest.mark.parametrize("yin", [0.0201 + 0.005j, -0.001 + 0.005j])
def test_input_match_past_its_reach_fails(yin):
    with pytest.raises(noise.EngineError):
        noise.input_match(yin, 2.44e9)


def test_input_match_just_inside_its_reach():
    cs, lp = noise.input_match(0.0199 + 0.005j, 2.44e9)
    assert cs > 0 and lp > 0


# the size command

def test_size_with_garbled_target_writes_nothing(tmp_path, capsys):
    from kiemat import size

    (tmp_path / "lna.toml").write_text("[band]\nlow_ghz = 2.4\n")
    output = tmp_path / "out.json"
    assert size.main(["--route", "twoport", "--target", str(tmp_path / "lna.toml"), "-o", str(output)]) == 1
    assert not output.exists()
    assert "band.high_ghz" in capsys.readouterr().err


def test_size_table_round_trip(tmp_path, monkeypatch):
    from kiemat import devices, size

    fake = {name: type("Device", (), dict(gm=0.0466, gpi=178e-6, cpi=125e-15, cmu=49e-15, rb=10.0, re=0.0,
                                           ic=1.28e-3, ib=1.28e-3 / 271, temp=temp, beta=261.8))
            for name, temp in (("typ_0", 0.0), ("typ_85", 85.0))}
    monkeypatch.setattr(devices, "characterise_all", lambda *args, **kwargs: fake)
    output = tmp_path / "twoport.json"
    assert size.main(["--route", "twoport", "--target", "design/lna.toml", "-o", str(output)]) == 0
    written = json.loads(output.read_text())
    assert set(written["corners"]) == {"typ_0", "typ_85"}
    assert 0 < written["corners"]["typ_0"]["cex_pf"] < 2 and 0 < written["corners"]["typ_0"]["le_nh"] < 2


@pytest.mark.parametrize("cex, le", [(0.0, 0.9e-9), (0.42e-12, 0.9e-9), (0.0, 1.5e-9)])
def test_nodal_coefficients_against_eq8(cex, le):
    # The closed forms of Eq. 8 with rb = re = 0 and Cex taken into Cbe. Each source's [v_n, i_n] may carry a common
    # sign, so Zn1 is held through Zn1 / An1 (An1 of Eq. 8 is 1). A_n2 is the paper's approximate form: 7 to 28% off.
    device = paper(rb=0.0)
    s = 2j * math.pi * FREQ
    gm, gpi, cbc = device.gm, device.gpi, device.cmu
    cbe = device.cpi + cex
    ci = cbe + cbc
    ze = s * le
    zn1 = (1 + (s * ci + gpi + gm) * ze) / (gm + gpi + s * cbe + 1 / ze)
    zn2 = (s * cbe + gpi + 1 / ze) * (1 + (s * ci + gpi + gm) * ze) / (gm * (gm + gpi + s * cbe + 1 / ze))
    an2 = (gpi + s * ci) / (gm * (1 + s * cbc / (gpi + s * ci) * (s * le * gm + 1)))
    _, base, collector = noise.coefficients(device, FREQ, cex, le)
    assert abs(base[1]) == pytest.approx(1, abs=0.02)
    assert abs(base[0] / base[1] / zn1 - 1) < 0.03
    assert abs(collector[0]) == pytest.approx(abs(zn2), rel=0.02, abs=0)
    assert abs(collector[1]) == pytest.approx(abs(an2), rel=0.35, abs=0)


def test_chain_form_equals_the_direct_noise_factor():
    device = paper()
    found = noise.noise_parameters(device, FREQ, 0.3e-12, 1.2e-9)
    for ys in (0.02 + 0.0j, 0.003 - 0.004j, 0.008 + 0.01j):
        assert found.factor(ys) == pytest.approx(noise.direct_factor(device, FREQ, 0.3e-12, 1.2e-9, ys), rel=1e-9, abs=0)
