"""Placement model of the spirals against hand geometry and the drawn floor plan."""

import math

import pytest

from kiemat import placement


def test_octagon_by_hand():
    shape = placement.octagon(0.0, 0.0, 100.0)
    cut = 100 * (1 - math.tan(math.pi / 8)) / 2
    assert shape[0] == pytest.approx((cut, 0.0)) and cut == pytest.approx(29.289, abs=1e-3)
    assert len(shape) == 8


def test_distance_by_hand():
    one = placement.octagon(0.0, 0.0, 100.0)
    # side by side, flats facing: the gap
    assert placement.distance(one, placement.octagon(130.0, 0.0, 100.0)) == pytest.approx(30.0)
    # on the diagonal the cut edges face: x + y = 200 - cut and x + y = 220 + cut, (20 + 2 cut) / sqrt(2) apart
    cut = 100 * (1 - math.tan(math.pi / 8)) / 2
    diagonal = placement.distance(one, placement.octagon(110.0, 110.0, 100.0))
    assert diagonal == pytest.approx((20 + 2 * cut) / math.sqrt(2), rel=1e-9)
    # overlapping
    assert placement.distance(one, placement.octagon(50.0, 50.0, 100.0)) == 0.0
    # both orders
    other = placement.octagon(150.0, 20.0, 80.0)
    assert placement.distance(one, other) == pytest.approx(placement.distance(other, one))


def test_floor_plan_against_its_layout():
    # build of c49e010 (layout as of 0b443ee): markers Lp (0,0;326.68,326.68), Le (406.68,0;611.14,204.46),
    # Lc (282.69,224.46;609.59,551.36), top cell (0,0;611.14,551.36)
    left, bottom, width, height = placement.place(326.68, 204.46, 326.90)
    # Lc's box ties at the left edges 267.69 to 282.69 um, and the layout took the last
    assert (left, bottom) == pytest.approx((282.69, 224.46), abs=0.05)
    assert (width, height) == pytest.approx((611.14, 551.36), abs=0.05)
    # A channel 5 um off moves the area by 0.8%, so the area is held to 0.01%.
    assert width * height == pytest.approx(611.14 * 551.36, rel=1e-4)
    assert placement.core(326.68, 204.46, 326.90) == (width, height)


def test_tie_goes_furthest_from_lp():
    near, far = (1.0e5, 100.0, 20.0), (1.0e5, 105.0, 30.0)
    assert placement.pick([near, far]) == far
    assert placement.pick([far, near]) == far

    # within the tie fraction of the least area
    smaller = (1.0e5 * (1 - 1e-12), 100.0, 20.0)
    assert placement.pick([smaller, far]) == far
    assert placement.pick([far, smaller]) == far

    # a clearly smaller box wins wherever it is
    least = (0.9e5, 95.0, 40.0)
    assert placement.pick([far, least, near]) == least
    assert placement.pick([near, least, far]) == least


def test_tie_in_the_placement():
    # Lc of 100 um fits above Le and beside Lp at every left edge from 315 to 380 um, all with a 480 x 300 um box
    left, bottom, width, height = placement.place(300.0, 100.0, 100.0)
    assert (width, height) == pytest.approx((480.0, 300.0))
    assert left == pytest.approx(380.0)
    assert bottom == pytest.approx(120.0, abs=0.25)


def test_larger_spirals_need_a_larger_core():
    small = placement.core(250.0, 200.0, 300.0)
    assert placement.core(300.0, 200.0, 300.0)[0] > small[0]
    assert placement.core(250.0, 200.0, 350.0)[1] > small[1]


@pytest.mark.parametrize("boxes", [(0.0, 200.0, 300.0), (250.0, -1.0, 300.0), (250.0, 200.0, float("nan")),
                                   (250.0, "200", 300.0)])
def test_bad_boxes(boxes):
    with pytest.raises(placement.PlacementError):
        placement.core(*boxes)
