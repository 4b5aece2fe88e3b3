"""Lane's noise-parameter fit on synthetic noise figures with known answers, and on sets it must refuse."""

import cmath
import math

import numpy as np
import pytest

from kiemat.noisefit import CONDITION_LIMIT, FitError, NoiseParameters, condition, fit

DEVICE = NoiseParameters(fmin=1.3, rn=25.0, yopt=complex(0.012, -0.008))

# two rings around Yopt, 0.005 and 0.01 S, so no one line or circle holds them all
RINGS = [(0.005, angle) for angle in (0, 90, 180, 270)] + [(0.01, angle) for angle in (45, 135, 225, 315)]
POINTS = [DEVICE.yopt + radius * cmath.exp(1j * math.radians(angle)) for radius, angle in RINGS]


def nf_db(device, points):
    return [10 * math.log10(device.factor(ys)) for ys in points]


def lane_nf_db(a, b, c, d, points):
    return [10 * math.log10(a + b * ys.real + (c + b * ys.imag**2 + d * ys.imag) / ys.real) for ys in points]


def assert_close(found, expected, rel):
    assert found.fmin == pytest.approx(expected.fmin, rel=rel)
    assert found.rn == pytest.approx(expected.rn, rel=rel)
    assert abs(found.yopt - expected.yopt) <= rel * abs(expected.yopt)


# recovery

def test_exact_data():
    assert_close(fit(POINTS, nf_db(DEVICE, POINTS)), DEVICE, 1e-9)


def test_four_points_are_enough():
    points = POINTS[1:5]
    assert_close(fit(points, nf_db(DEVICE, points)), DEVICE, 1e-9)


def test_noisy_data():
    # 0.002 dB rms on each figure; over seeds 0 to 499 the worst error was 0.85%
    rng = np.random.default_rng(1)
    figures = np.array(nf_db(DEVICE, POINTS)) + rng.normal(0.0, 0.002, len(POINTS))
    assert_close(fit(POINTS, figures), DEVICE, 0.01)


def test_order_of_points():
    rng = np.random.default_rng(2)
    figures = list(np.array(nf_db(DEVICE, POINTS)) + rng.normal(0.0, 0.002, len(POINTS)))
    forward = fit(POINTS, figures)
    backward = fit(POINTS[::-1], figures[::-1])
    assert_close(backward, forward, 1e-12)
    assert_close(forward, backward, 1e-12)


def test_factor_and_db():
    assert DEVICE.factor(DEVICE.yopt) == DEVICE.fmin
    assert DEVICE.fmin_db == pytest.approx(1.1394, abs=1e-4)
    # Fmin + Rn / Gs |Ys - Yopt|^2 = 1.3 + 25 / 0.02 (0.008^2 + 0.008^2)
    assert DEVICE.factor(0.02) == pytest.approx(1.46)
    for ys in (0.0, complex(-0.01, 0.01), complex(math.nan, 0)):
        with pytest.raises(FitError):
            DEVICE.factor(ys)


# sets that cannot give the parameters

def test_three_points_fail():
    with pytest.raises(FitError, match="at least 4"):
        fit(POINTS[:3], nf_db(DEVICE, POINTS[:3]))


def test_points_on_one_line_fail():
    points = [complex(0.005 * n, 0.01 - 0.002 * n) for n in range(1, 7)]
    with pytest.raises(FitError, match="condition"):
        fit(points, nf_db(DEVICE, points))


def test_resistive_sources_fail():
    points = [complex(0.005 * n, 0.0) for n in range(1, 7)]
    with pytest.raises(FitError, match="condition"):
        fit(points, nf_db(DEVICE, points))


def test_points_on_one_circle_fail():
    points = [complex(0.02, 0.0) + 0.01 * cmath.exp(1j * math.radians(angle)) for angle in range(0, 360, 60)]
    with pytest.raises(FitError, match="condition"):
        fit(points, nf_db(DEVICE, points))


def test_condition_limit():
    # five points on a line and a sixth moved off it by offset; the condition number falls as offset grows
    def points(offset):
        return [complex(0.005 * n, 0.01 - 0.002 * n) for n in range(1, 6)] + [complex(0.015, 0.004 + offset)]

    low, high = 1e-12, 1e-2
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if condition(points(middle)) > CONDITION_LIMIT else (low, middle)
    inside, past = points(high * 1.02), points(low / 1.02)
    assert condition(inside) < CONDITION_LIMIT < condition(past)
    assert fit(inside, nf_db(DEVICE, inside)).fmin == pytest.approx(DEVICE.fmin, rel=1e-6)
    with pytest.raises(FitError, match="condition"):
        fit(past, nf_db(DEVICE, past))


@pytest.mark.parametrize("admittances, figures, message", [
    (POINTS[:5], nf_db(DEVICE, POINTS[:4]), "against"),
    (POINTS[:4], nf_db(DEVICE, POINTS[:5]), "against"),
    ([*POINTS[:4], complex(math.nan, 0.01)], nf_db(DEVICE, POINTS[:5]), "finite"),
    ([*POINTS[:4], complex(0.01, math.inf)], nf_db(DEVICE, POINTS[:5]), "finite"),
    (POINTS[:5], [*nf_db(DEVICE, POINTS[:4]), math.nan], "finite"),
    (POINTS[:5], [*nf_db(DEVICE, POINTS[:4]), -math.inf], "finite"),
    ([*POINTS[:4], complex(0.0, 0.01)], nf_db(DEVICE, POINTS[:5]), "conductance"),
    ([*POINTS[:4], complex(-0.001, 0.01)], nf_db(DEVICE, POINTS[:5]), "conductance"),
    ([*POINTS[:4], "0.02"], nf_db(DEVICE, POINTS[:5]), "not a number"),
    (POINTS[:5], [*nf_db(DEVICE, POINTS[:4]), "1.5"], "not a number"),
    (POINTS[:5], [*nf_db(DEVICE, POINTS[:4]), None], "not a number"),
    (POINTS[:5], [*nf_db(DEVICE, POINTS[:4]), True], "not a number"),
    (POINTS[:5], [*nf_db(DEVICE, POINTS[:4]), 1.5 + 0j], "not a number"),
    (POINTS[:5], 1.5, "not a sequence"),
    ("garbled", nf_db(DEVICE, POINTS[:7]), "not a number"),
])
def test_garbled_records_fail(admittances, figures, message):
    with pytest.raises(FitError, match=message):
        fit(admittances, figures)


# results that are not a noisy two-port

@pytest.mark.parametrize("fmin, fails", [(0.999, True), (1.001, False)])
def test_fmin_below_one(fmin, fails):
    device = NoiseParameters(fmin, DEVICE.rn, DEVICE.yopt)
    figures = nf_db(device, POINTS)
    if fails:
        with pytest.raises(FitError, match="Fmin"):
            fit(POINTS, figures)
    else:
        assert fit(POINTS, figures).fmin == pytest.approx(fmin, rel=1e-9)


@pytest.mark.parametrize("rn, fails", [(-0.01, True), (0.01, False)])
def test_rn_not_positive(rn, fails):
    # Lane's form with B = Rn, C = Rn |Yopt|^2 and D = -2 Rn Bopt, A = 1.3
    yopt = DEVICE.yopt
    figures = lane_nf_db(1.3, rn, rn * abs(yopt) ** 2, -2 * rn * yopt.imag, POINTS)
    if fails:
        with pytest.raises(FitError, match="Rn"):
            fit(POINTS, figures)
    else:
        assert fit(POINTS, figures).rn == pytest.approx(rn, rel=1e-6)


@pytest.mark.parametrize("excess, fails", [(-1e-3, True), (1e-3, False)])
def test_negative_gopt_squared(excess, fails):
    # 4BC - D^2 = excess D^2, so Gopt^2 = excess Bopt^2
    b, bopt = DEVICE.rn, DEVICE.yopt.imag
    d = -2 * b * bopt
    c = (1 + excess) * d**2 / (4 * b)
    figures = lane_nf_db(1.3, b, c, d, POINTS)
    if fails:
        with pytest.raises(FitError, match="Gopt"):
            fit(POINTS, figures)
    else:
        found = fit(POINTS, figures)
        assert found.yopt.real == pytest.approx(math.sqrt(excess) * abs(bopt), rel=1e-4)
