"""Partial inductance of straight conductors against closed forms and a numerical Neumann integral."""

import math

import pytest
from scipy.integrate import dblquad

from kiemat import partial
from kiemat.partial import MU0, PartialError, Segment


def ruehli_bar(length, width, thickness):
    """Ruehli (1972), the partial self-inductance of a long rectangular bar, all in um."""
    return MU0 * length * 1e-6 / (2 * math.pi) * (math.log(2 * length / (width + thickness)) + 0.5
                                                 + 0.2235 * (width + thickness) / length)


def neumann(a1, a2, b1, b2, d):
    """Mutual inductance of two parallel filaments by the double integral of 1/r (um in, H out)."""
    value, _ = dblquad(lambda y, x: 1 / math.hypot(x - y, d), a1, a2, b1, b2, epsabs=1e-12, epsrel=1e-10)
    return MU0 / (4 * math.pi) * value * 1e-6


def strip(axis, across, start, end, width=4.0, z=3.275, thickness=0.49, layer="Metal3"):
    return Segment(axis, across, start, end, z, width, thickness, layer)


@pytest.mark.parametrize("length, width, thickness", [(108, 4, 0.49), (300, 2, 0.49), (50, 3, 3.0)])
def test_bar_against_ruehli(length, width, thickness):
    assert partial.self_partial(length, width, thickness) == pytest.approx(
        ruehli_bar(length, width, thickness), rel=2e-3, abs=0)


def test_le_return_by_hand():
    # 108 um of 4 um Metal3: mu0 l/(2 pi) [ln(216/4.49) + 0.5 + 0.2235 x 4.49/108] = 94.7 pH
    assert partial.self_partial(108, 4, 0.49) == pytest.approx(94.7e-12, rel=2e-3, abs=0)


@pytest.mark.parametrize("a1, a2, b1, b2, d", [(0, 100, 30, 200, 5), (0, 50, 80, 120, 2), (0, 40, 0, 40, 10),
                                                (0, 60, 60, 90, 0.5)])
def test_filaments_against_neumann(a1, a2, b1, b2, d):
    assert partial.filaments(a1, a2, b1, b2, d) == pytest.approx(neumann(a1, a2, b1, b2, d), rel=1e-6, abs=0)


def test_collinear_filaments_are_the_limit_of_near_ones():
    assert partial.filaments(0, 50, 70, 150, 0) == pytest.approx(partial.filaments(0, 50, 70, 150, 1e-4), rel=1e-6, abs=0)
    assert partial.filaments(0, 50, 50, 150, 0) > partial.filaments(0, 50, 70, 150, 0) > 0


def test_opposite_currents_subtract_and_crossings_give_nothing():
    there, back = strip("x", 0, 0, 100), strip("x", 10, 100, 0)
    alongside = strip("x", 10, 0, 100)
    assert partial.mutual(there, back) == pytest.approx(-partial.mutual(there, alongside), rel=1e-12, abs=0)
    assert partial.mutual(there, back) < 0
    assert partial.mutual(there, strip("y", 50, -20, 20)) == 0.0


def test_hairpin_is_less_than_its_legs_and_straight_is_more():
    there, back = strip("x", 0, 0, 100), strip("x", 10, 100, 0)
    legs = partial.self_partial(100, 4, 0.49)
    assert partial.path_inductance([there, back]) < 2 * legs
    on = strip("x", 0, 100, 200)
    assert partial.path_inductance([there, on]) == pytest.approx(partial.self_partial(200, 4, 0.49), rel=2e-3, abs=0)


def test_matrix_is_symmetric_and_a_shared_segment_counts_its_self_term():
    trunk = strip("y", 0, 100, 0)
    one, other = [strip("x", 100, -80, 0), trunk], [strip("x", 100, 60, 0), trunk]
    matrix = partial.inductance_matrix([one, other])
    assert matrix[0][1] == pytest.approx(matrix[1][0], rel=1e-12, abs=0)
    assert matrix[0][1] == pytest.approx(partial.self_partial(100, 4, 0.49) + 2 * 0.0 +
                                         partial.mutual(one[0], other[0]), rel=1e-12, abs=0)
    assert abs(matrix[0][1]) < math.sqrt(matrix[0][0] * matrix[1][1])


@pytest.mark.parametrize("make, why", [
    (lambda: partial.filaments(0, 50, 40, 90, 0), "overlap"),
    (lambda: partial.filaments(50, 0, 40, 90, 1), "backwards"),
    (lambda: partial.filaments(0, 50, 40, 90, -1), "negative"),
    (lambda: partial.self_partial(0, 4, 0.49), "bar"),
    (lambda: partial.self_partial(10, -4, 0.49), "bar"),
    (lambda: strip("z", 0, 0, 10), "neither x nor y"),
    (lambda: strip("x", 0, 5, 5), "no length"),
    (lambda: strip("x", 0, 0, 5, width=0), "width"),
    (lambda: partial.mutual(strip("x", 0, 0, 50), strip("x", 0, 40, 90)), "overlap"),
    (lambda: partial.path_inductance([]), "without segments"),
    (lambda: partial.inductance_matrix([]), "no paths"),
])
def test_bad_input_fails(make, why):
    with pytest.raises(PartialError, match=why):
        make()
