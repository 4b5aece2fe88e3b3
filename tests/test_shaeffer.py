"""Eq. 19 of the Shaeffer route against hand numbers, its optimum, its bounds and its inputs."""

import math
import tomllib
from pathlib import Path

import pytest

from kiemat import devices, ngspice, shaeffer, size

FIXTURES = Path(__file__).resolve().parent / "fixtures"
PAPER = tomllib.loads((FIXTURES / "paper_table2.toml").read_text())
FREQ = PAPER["design"]["freq"]
RS = 50.0

# The paper gives no rb. 10 ohm at multiplier 10, as for the two-port route, is 100 ohm per unit.
RB = 10.0


def paper(rb=RB, scale=1.0):
    """The Table 2 transistor split into units of the multiplier 10, its capacitances scaled by `scale`."""
    part = PAPER["transistor"]
    return shaeffer.Unit.split(part["cpi"] * scale, part["cmu"] * scale, rb, part["gm"], part["beta_dc"], 10)


# a round-number unit for the hand checks: C0 = 10 fF, gm = 40 mS, beta = 100, at omega = 4e10 rad/s
ROUND_FREQ = 4e10 / (2 * math.pi)


def round_unit(rb0=0.0):
    return shaeffer.Unit(cbe0=9e-15, cbc0=1e-15, rb0=rb0, gm=40e-3, beta=100)


# textbook limit

def test_no_rb_no_cex_is_the_textbook_form():
    # With rb = 0 and Cex = 0 (K = 1) the matched Eq. 19 is the textbook form of the degenerated HBT:
    #   F = 1 + gm Rs / (2 beta) + (wT/w)^2 / (2 beta gm Rs) + (gm Rs / 2) (w/wT)^2
    # m = 10: Ct = 100 fF, wT = gm / Ct = 40 mS / 100 fF = 4e11 rad/s, so wT/w = 10 and gm Rs = 2:
    #   gm Rs / (2 beta)            = 2 / 200              = 0.01
    #   (wT/w)^2 / (2 beta gm Rs)   = 100 / (2 x 100 x 2)  = 0.25
    #   (gm Rs / 2) (w/wT)^2        = 1 x 0.01             = 0.01
    #   F = 1.27
    assert shaeffer.matched_factor(round_unit(), ROUND_FREQ, 0.0, 10, RS) == pytest.approx(1.27, rel=1e-12)


def test_rb_adds_rb_over_rs_without_cex():
    # rb0 = 200 ohm per unit is 20 ohm at m = 10, and with Cex = 0 its term is rb/Rs = 0.4, so F = 1.67
    assert shaeffer.matched_factor(round_unit(200.0), ROUND_FREQ, 0.0, 10, RS) == pytest.approx(1.67, rel=1e-12)


def test_eq19_terms_at_the_match_inductance():
    # Lb + Le = 1/(w^2 Ct) = 1/(1.6e21 x 1e-13) = 6.25 nH: w L / Rs = 250 / 50 = 5, so the base shot term is
    # 0.01 x (1 + 25) = 0.26, the collector shot term 0.01 and the detuning term 0, F = 1.27 as above
    assert shaeffer.noise_factor(round_unit(), ROUND_FREQ, 0.0, 10, 6.25e-9, RS) == pytest.approx(1.27, rel=1e-12)
    # off resonance, at 5 nH: w L / Rs = 4, base shot 0.01 x 17 = 0.17; detuning (1 - 1.6e21 x 5e-9 x 1e-13)^2
    # / (2 x 2) = 0.2^2 / 4 = 0.01; collector shot 0.01; F = 1.19
    assert shaeffer.noise_factor(round_unit(), ROUND_FREQ, 0.0, 10, 5e-9, RS) == pytest.approx(1.19, rel=1e-12)


# the match

def test_match_by_hand():
    # Cex 0.4 pF and m = 10 give Ct = 0.5 pF and K = 0.1 / 0.5 = 0.2; wT = (40 mS / 10) / 10 fF = 4e11 rad/s;
    # Le = Rs Ct / gm = 50 x 0.5e-12 / 40e-3 = 0.625 nH; Lb + Le = 1/(w^2 Ct) = 1/(1.6e21 x 5e-13) = 1.25 nH
    found = shaeffer.match(round_unit(), ROUND_FREQ, 0.4e-12, 10, RS)
    assert found.k == pytest.approx(0.2, rel=1e-12)
    assert found.wt == pytest.approx(4e11, rel=1e-12)
    assert found.le == pytest.approx(0.625e-9, rel=1e-12, abs=0)
    assert found.lb == pytest.approx(0.625e-9, rel=1e-12, abs=0)


@pytest.fixture(scope="module")
def best():
    return shaeffer.optimum(paper(), FREQ, RS)


def test_optimum_satisfies_eqs_20_and_21(best):
    unit = paper()
    omega = 2 * math.pi * FREQ
    assert best.le * best.wt * best.k / RS == pytest.approx(1, rel=1e-9, abs=0)
    assert omega ** 2 * (best.lb + best.le) * best.m * unit.c0 / best.k == pytest.approx(1, rel=1e-9, abs=0)

    # and the same by hand: Ct = m C0 + Cex, Le = Rs Ct / gm, Lb + Le = 1/(w^2 Ct)
    total = best.m * unit.c0 + best.cex
    assert best.le == pytest.approx(RS * total / unit.gm, rel=1e-9, abs=0)
    assert best.lb + best.le == pytest.approx(1 / (omega ** 2 * total), rel=1e-9, abs=0)
    assert best.k == pytest.approx(best.m * unit.c0 / total, rel=1e-9, abs=0)
    assert best.rb == pytest.approx(unit.rb0 / best.m, rel=1e-12, abs=0)


def test_optimum_is_interior_and_least(best):
    low, high = shaeffer.CEX_BOUNDS
    assert low + 0.1e-12 < best.cex < high - 0.1e-12
    assert shaeffer.M_BOUNDS[0] + 1 < best.m < shaeffer.M_BOUNDS[1] - 1
    unit = paper()
    for cex, m in ((1.02, 1), (0.98, 1), (1, 1.05), (1, 0.95)):
        assert shaeffer.matched_factor(unit, FREQ, best.cex * cex, best.m * m, RS) > best.factor
    assert best.nf_db == pytest.approx(10 * math.log10(best.factor), rel=1e-12)


# bounds

@pytest.mark.parametrize("unit, where", [
    (paper(rb=1000.0), "m = 1 "),
    (shaeffer.Unit(cbe0=0.1e-15, cbc0=0.05e-15, rb0=15.0, gm=46.6e-3, beta=271), "m = 40 "),
], ids=["huge rb, bottom of m", "tiny C0, top of m"])
def test_optimum_on_a_bound_raises(unit, where):
    with pytest.raises(shaeffer.ShaefferError, match="on a bound") as caught:
        shaeffer.optimum(unit, FREQ, RS)
    assert where in str(caught.value)


def test_m_bound_just_inside_and_just_past(best):
    inside = shaeffer.optimum(paper(), FREQ, RS, m_bounds=(1.0, best.m * 1.02))
    assert inside.m == pytest.approx(best.m, rel=1e-3)
    with pytest.raises(shaeffer.ShaefferError, match="on a bound"):
        shaeffer.optimum(paper(), FREQ, RS, m_bounds=(1.0, best.m * 0.98))
    assert shaeffer.optimum(paper(), FREQ, RS, m_bounds=(best.m * 0.98, 40.0)).m == pytest.approx(best.m, rel=1e-3)
    with pytest.raises(shaeffer.ShaefferError, match="on a bound"):
        shaeffer.optimum(paper(), FREQ, RS, m_bounds=(best.m * 1.02, 40.0))


def test_cex_bound_just_inside_and_just_past(best):
    inside = shaeffer.optimum(paper(), FREQ, RS, cex_bounds=(0.0, best.cex * 1.02))
    assert inside.cex == pytest.approx(best.cex, rel=1e-3, abs=0)
    with pytest.raises(shaeffer.ShaefferError, match="on a bound"):
        shaeffer.optimum(paper(), FREQ, RS, cex_bounds=(0.0, best.cex * 0.98))
    with pytest.raises(shaeffer.ShaefferError, match="on a bound"):
        shaeffer.optimum_at(paper(), FREQ, 5, RS, cex_bounds=(best.cex * 1.02, 2e-12))
    assert shaeffer.optimum_at(paper(), FREQ, 5, RS, cex_bounds=(best.cex * 0.98, 2e-12)).cex > best.cex * 0.98


def test_edge_margin():
    margin = shaeffer.EDGE * 10.0
    assert not shaeffer._inside(0.5 * margin, 0.0, 10.0)
    assert shaeffer._inside(2 * margin, 0.0, 10.0)
    assert not shaeffer._inside(10.0 - 0.5 * margin, 0.0, 10.0)
    assert shaeffer._inside(10.0 - 2 * margin, 0.0, 10.0)


# emitter sweep, with stand-in devices built from scaled units

def stand_in(scale, rb0=15.0):
    """A characterise() stand-in: the Table 2 unit, its capacitances scaled, at every count."""
    unit = paper(rb=rb0 / 10, scale=scale)
    calls = []

    def characterise(nx, ic, vce, corner, folder=None):
        calls.append(nx)
        return devices.Device(corner=corner, nx=nx, temp=0.0, ic=ic, ib=ic / unit.beta, vbe=0.8, vce=vce, gm=unit.gm,
                              gpi=unit.gm / unit.beta, cpi=unit.cbe0 * nx, cmu=unit.cbc0 * nx, beta=unit.beta,
                              rb=unit.rb0 / nx, re=0.0)

    characterise.calls = calls
    return characterise


def sweep(characterise):
    return shaeffer.emitter_sweep(1.28e-3, 0.45, "typ_0", FREQ, RS, characterise=characterise)


# With rb0 = 15 ohm, Nx = 9 and 10 tie at a capacitance scale of 0.533 and Nx = 1 and 2 at 3.315.

def test_sweep_best_count_just_inside_the_top():
    characterise = stand_in(0.545)
    found = sweep(characterise)
    assert found.best.m == 9 and found.device.nx == 9
    assert characterise.calls == list(range(1, 11))
    assert found.best.factor == min(entry.factor for entry in found.per_count.values())


def test_sweep_best_count_just_past_the_top():
    with pytest.raises(shaeffer.EdgeError, match="Nx = 10, the end") as caught:
        sweep(stand_in(0.520))
    message = str(caught.value)
    assert "at Nx = 9" in message
    assert sorted(caught.value.per_count) == list(range(1, 11))
    assert caught.value.per_count[10].factor < caught.value.per_count[9].factor


def test_sweep_best_count_just_inside_the_bottom():
    assert sweep(stand_in(3.25)).best.m == 2


def test_sweep_best_count_just_past_the_bottom():
    with pytest.raises(shaeffer.EdgeError, match="Nx = 1, the end") as caught:
        sweep(stand_in(3.40))
    assert "at Nx = 2" in str(caught.value)


def test_sweep_refuses_a_device_of_another_count():
    characterise = stand_in(0.545)

    def wrong(nx, ic, vce, corner, folder=None):
        return characterise(min(nx, 5), ic, vce, corner, folder)

    with pytest.raises(shaeffer.ShaefferError, match="asked for Nx = 6"):
        sweep(wrong)


# bad input

@pytest.mark.parametrize("name", ["cbe0", "cbc0", "gm", "beta"])
@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf, True, "1e-15"])
def test_unit_refuses(name, value):
    fields = dict(cbe0=9e-15, cbc0=1e-15, rb0=10.0, gm=40e-3, beta=100)
    fields[name] = value
    with pytest.raises(shaeffer.ShaefferError, match=name):
        shaeffer.Unit(**fields)


@pytest.mark.parametrize("value", [-1.0, math.nan])
def test_unit_refuses_rb0(value):
    with pytest.raises(shaeffer.ShaefferError, match="rb0"):
        shaeffer.Unit(cbe0=9e-15, cbc0=1e-15, rb0=value, gm=40e-3, beta=100)


@pytest.mark.parametrize("changes, name", [
    (dict(cpi=0.0), "cpi"), (dict(cmu=-49e-15), "cmu"), (dict(rb=math.nan), "rb"), (dict(multiplier=0), "multiplier"),
])
def test_split_refuses(changes, name):
    values = dict(cpi=125e-15, cmu=49e-15, rb=10.0, gm=46.6e-3, beta=271, multiplier=10)
    values.update(changes)
    with pytest.raises(shaeffer.ShaefferError, match=name):
        shaeffer.Unit.split(**values)


@pytest.mark.parametrize("freq, cex, m, rs, name", [
    (0.0, 0.4e-12, 5, 50.0, "freq"),
    (-2.4e9, 0.4e-12, 5, 50.0, "freq"),
    (math.nan, 0.4e-12, 5, 50.0, "freq"),
    (2.4e9, -0.1e-12, 5, 50.0, "cex"),
    (2.4e9, math.nan, 5, 50.0, "cex"),
    (2.4e9, 0.4e-12, 0, 50.0, "m"),
    (2.4e9, 0.4e-12, -5, 50.0, "m"),
    (2.4e9, 0.4e-12, 5, 0.0, "rs"),
    (2.4e9, 0.4e-12, 5, -50.0, "rs"),
    (2.4e9, 0.4e-12, 5, math.nan, "rs"),
])
def test_factor_refuses(freq, cex, m, rs, name):
    with pytest.raises(shaeffer.ShaefferError, match=name):
        shaeffer.matched_factor(paper(), freq, cex, m, rs)


@pytest.mark.parametrize("freq, rs", [(0.0, 50.0), (2.4e9, 0.0), (math.nan, 50.0)])
def test_optimum_refuses(freq, rs):
    with pytest.raises(shaeffer.ShaefferError):
        shaeffer.optimum(paper(), freq, rs)
    with pytest.raises(shaeffer.ShaefferError):
        shaeffer.optimum_at(paper(), freq, 5, rs)


@pytest.mark.parametrize("bounds", [(2e-12, 0.0), (0.0, 0.0), (-1e-12, 2e-12), (0.0,), None])
def test_refuses_bad_cex_bounds(bounds):
    with pytest.raises(shaeffer.ShaefferError, match="Cex"):
        shaeffer.optimum(paper(), FREQ, RS, cex_bounds=bounds)


@pytest.mark.parametrize("bounds", [(0.0, 40.0), (10.0, 1.0), (1.0, math.nan)])
def test_refuses_bad_m_bounds(bounds):
    with pytest.raises(shaeffer.ShaefferError, match="m "):
        shaeffer.optimum(paper(), FREQ, RS, m_bounds=bounds)


def test_no_rb_leaves_m_open():
    # without rb only Ct = m C0 + Cex enters F, so the split is refused; at a fixed m it is fine
    with pytest.raises(shaeffer.ShaefferError, match="rb0 = 0"):
        shaeffer.optimum(paper(rb=0.0), FREQ, RS)
    assert shaeffer.optimum_at(paper(rb=0.0), FREQ, 5, RS).rb == 0


def test_negative_lb_is_refused():
    # at Cex 1.9 pF, m = 40: Ct = 2.6 pF, so Le = Rs Ct / gm = 2.79 nH and Lb + Le = 1/(w^2 Ct) = 1.69 nH
    with pytest.raises(shaeffer.ShaefferError, match="Lb"):
        shaeffer._result(paper(), FREQ, 1.9e-12, 40.0, RS)


# SG13G2, the size command at typ_0 (ten characterisations, about 20 s)

def test_sg13g2_size_route(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "runs")
    output = tmp_path / "shaeffer.json"
    code = size.main(["--route", "shaeffer", "--target", str(ngspice.ROOT / "design" / "lna.toml"),
                      "-o", str(output)])
    captured = capsys.readouterr()

    # Eq. 19 on the characterised devices puts the least F at Nx = 10, F falling with every emitter added, so the
    # command refuses the result (doc/engine.md). This holds the finding: a move inside the range fails here.
    assert code == 1, captured.out
    assert "the least F lies at Nx = 10" in captured.err and "at Nx = 9" in captured.err
    assert not output.exists()
    rows = [line for line in captured.out.splitlines() if line.split("|")[1:2] and line.split("|")[1].strip().isdigit()]
    assert [int(line.split("|")[1]) for line in rows] == list(range(1, 11))
    factors = [float(line.split("|")[2]) for line in rows]
    assert factors == sorted(factors, reverse=True)
    cexes = [float(line.split("|")[4].split()[0]) for line in rows]
    assert all(0.2 < cex < 0.5 for cex in cexes)
