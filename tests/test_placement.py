"""Placement model of the spirals against hand geometry and the drawn first cut."""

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


def test_first_cut_against_its_layout():
    # the drawn first cut (build of 7645f17): markers 306.68, 204.46 and 346.90 um, core 537.30 x 606.745 um
    width, height = placement.core(306.68, 204.46, 346.90)
    assert width * height == pytest.approx(537.30 * 606.745, rel=0.01)
    assert height == pytest.approx(606.745, rel=0.01)


def test_larger_spirals_need_a_larger_core():
    small = placement.core(250.0, 200.0, 300.0)
    assert placement.core(300.0, 200.0, 300.0)[0] > small[0]
    assert placement.core(250.0, 200.0, 350.0)[1] > small[1]


@pytest.mark.parametrize("boxes", [(0.0, 200.0, 300.0), (250.0, -1.0, 300.0), (250.0, 200.0, float("nan")),
                                   (250.0, "200", 300.0)])
def test_bad_boxes(boxes):
    with pytest.raises(placement.PlacementError):
        placement.core(*boxes)
