"""Mutual coupling of the placed spirals: filament model, layout reading and the K lines."""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ellipe, ellipk

from kiemat import coupling
from kiemat.coupling import CouplingError
from kiemat.spiral import MU0, Spiral

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"

LP = Spiral(10, 2.1, 160, 4)
LE = Spiral(8, 2.1, 130, 3)
LC = Spiral(8, 2.1, 180, 4)

# a compact placement like the block's: Lp and Le side by side, Lc above them
PLAN = [
    {"w": 10, "s": 2.1, "d": 160, "nr_r": 4, "x": 312.68, "y": 156.34, "rotation": 90,
     "nets": {"LA": "base1", "LB": "vb1"}},
    {"w": 8, "s": 2.1, "d": 130, "nr_r": 3, "x": 338.39, "y": 123.23, "rotation": 270,
     "nets": {"LA": "e1", "LB": "VSS"}},
    {"w": 8, "s": 2.1, "d": 180, "nr_r": 4, "x": 426.51, "y": 266.73, "rotation": 0,
     "nets": {"LA": "VCC", "LB": "out"}},
]


def circle(radius, sides=256, z=0.0, centre=(0.0, 0.0)):
    angles = 2 * math.pi * np.arange(sides) / sides
    return np.column_stack([centre[0] + radius * np.cos(angles), centre[1] + radius * np.sin(angles),
                            np.full(sides, z)])


def area(loop):
    x, y = loop[:, 0], loop[:, 1]
    return 0.5 * float(np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y))


def maxwell(a, b, h):
    """Two coaxial circular loops of radii a and b, h apart (um)."""
    a, b, h = a * 1e-6, b * 1e-6, h * 1e-6
    m = 4 * a * b / ((a + b) ** 2 + h ** 2)
    k = math.sqrt(m)
    return MU0 * math.sqrt(a * b) * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m))


def placed(spiral, rotation=0, mirror=False, x=0.0, y=0.0):
    """Turns of a spiral placed by hand: mirror at the x axis, rotate counter-clockwise, then shift."""
    angle = math.radians(rotation)
    cos, sin = round(math.cos(angle), 12), round(math.sin(angle), 12)
    flip = -1 if mirror else 1
    return coupling.transformed(coupling.turn_loops(spiral), (cos, -sin * flip, sin, cos * flip, x, y))


def klayout(script, tmp_path, **values):
    command = [shutil.which("klayout") or "klayout", "-zz"]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    done = subprocess.run(command + ["-r", str(script)], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH)))
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def draw(folder, plan, name, context=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(plan))
    klayout(CASES / "coupling_draw.py", folder, plan=f"{name}.json", out=f"{name}.gds", context="1" if context else "0")
    return folder / f"{name}.gds"


def schematic(folder, spirals=None):
    """The block's schematic with drawable spirals, as the deck would report them."""
    spirals = spirals or {"XLP": LP, "XLE": LE, "XLC": LC}
    lines = []
    for line in (ROOT / "cells" / "lna.spice").read_text().split("\n"):
        words = line.split()
        if words and words[0] in spirals:
            if spirals[words[0]] is None:
                continue
            params = spirals[words[0]].spice_params()
            line = " ".join(words[:5] + [f"{key}={value}" for key, value in params.items()])
        lines.append(line)
    path = folder / "lna_drawable.spice"
    path.write_text("\n".join(lines))
    return path


def by_names(pairs):
    return {(pair.first.name, pair.second.name): pair for pair in pairs}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return tmp_path_factory.mktemp("drawn")


@pytest.fixture(scope="module")
def block(drawn):
    return draw(drawn, PLAN, "block"), schematic(drawn)


@pytest.fixture(scope="module")
def normal(block):
    gds, netlist = block
    return by_names(coupling.coupling_from_gds(gds, "lna", netlist))


# filament model

@pytest.mark.parametrize("a, b, h", [(50, 80, 20), (100, 100, 5), (30, 60, 200)])
def test_coaxial_loops_against_maxwell(a, b, h):
    value = coupling.mutual([circle(a)], [circle(b, z=h)])
    assert value == pytest.approx(maxwell(a, b, h), rel=3e-4, abs=0)


def test_coplanar_loops_far_apart_approach_the_dipole_limit():
    one, other = circle(30, 128), circle(50, 128, centre=(3000.0, 0.0))
    dipole = -MU0 * area(one) * area(other) * 1e-24 / (4 * math.pi * (3000e-6) ** 3)
    assert coupling.mutual([one], [other]) == pytest.approx(dipole, rel=1e-3, abs=0)


def test_spirals_far_apart_approach_the_dipole_limit():
    # Both wind the same way, so two coplanar spirals side by side couple negatively.
    first, second = placed(LP), placed(LC, x=6000.0)
    moments = [sum(area(loop) for loop in loops) * 1e-12 for loops in (first, second)]
    assert all(moment < 0 for moment in moments)
    dipole = -MU0 * moments[0] * moments[1] / (4 * math.pi * (6000e-6) ** 3)
    assert coupling.mutual(first, second) == pytest.approx(dipole, rel=1e-3, abs=0)
    assert coupling.mutual(first, second) < 0


def test_two_squares_against_a_hand_calculation():
    # Two coplanar 100 um squares, 10 um apart, both counter-clockwise. Each pair of parallel sides of
    # lengths a at distance d and offset s along them gives H(s+a) - 2H(s) + H(s-a) (Grover), with
    # H(x) = x asinh(x/d) - sqrt(x^2 + d^2), or |x| ln|x| - |x| on one line:
    #   bottoms and tops on one line, 110 um offset:         2 x +22.363 pH
    #   bottom of one and top of the other, 100 um apart:    2 x  -6.852 pH
    #   like vertical sides 110 um apart:                    2 x  +8.580 pH
    #   facing sides 10 um apart, opposite currents:               -41.865 pH
    #   far sides 210 um apart, opposite currents:                  -4.677 pH
    # which sum to -20.724 pH.
    def square(x0):
        return np.array([(x0 - 50, -50, 0), (x0 + 50, -50, 0), (x0 + 50, 50, 0), (x0 - 50, 50, 0)], float)

    assert coupling.mutual([square(0)], [square(110)]) == pytest.approx(-20.724e-12, rel=1e-4, abs=0)


def test_mutual_is_symmetric():
    first, second = placed(LE, 270, x=338.39, y=123.23), placed(LC, 0, x=426.51, y=266.73)
    forward, backward = coupling.mutual(first, second), coupling.mutual(second, first)
    assert forward == pytest.approx(backward, rel=1e-9, abs=0)
    assert abs(forward) > 1e-12


def test_mirror_flips_the_sign():
    # Mirror at the y axis lays the turns on the same centre lines, run the other way.
    fixed = placed(LP, 90, x=312.68, y=156.34)
    straight = placed(LC, 0, x=426.51, y=266.73)
    mirrored = placed(LC, 180, True, x=426.51, y=266.73)
    assert all(np.allclose(np.sort(a, axis=0), np.sort(b, axis=0)) for a, b in zip(straight, mirrored))
    assert coupling.mutual(fixed, mirrored) == pytest.approx(-coupling.mutual(fixed, straight), rel=1e-9, abs=0)


def test_rotation_keeps_the_sense():
    assert all(area(loop) < 0 for angle in (0, 90, 180, 270) for loop in placed(LE, angle))
    assert all(area(loop) > 0 for angle in (0, 90, 180, 270) for loop in placed(LE, angle, True))


def test_touching_filaments_fail():
    square = np.array([(0, 0, 0), (100, 0, 0), (100, 100, 0), (0, 100, 0)], float)
    with pytest.raises(CouplingError, match="touch"):
        coupling.mutual([square], [square + (100, 0, 0)])


# winding sense and turn geometry against the drawn PCell

def test_drawn_winding_is_clockwise_from_la_and_turns_sit_where_drawn(tmp_path):
    printed = klayout(CASES / "coupling_winding.py", tmp_path)
    rows = re.findall(r"nr_r=(\d) halves=(\d+) sense=(\S+) tm2_box=(\S+)", printed)
    assert [int(row[0]) for row in rows] == [1, 2, 3, 4, 5]
    for turns, halves, senses, box in rows:
        turns = int(turns)
        assert int(halves) == 2 * turns
        assert set(senses.split(",")) == {"cw"}
        left, bottom, right, top = (float(value) for value in box.split(","))
        loops = coupling.turn_loops(coupling.drawn_spiral({"w": 8, "s": 2.1, "d": 100, "nr_r": turns}))
        assert all(area(loop) < 0 for loop in loops)
        outer = loops[-1]
        assert outer[:, 0].max() + 4 == pytest.approx(right, abs=0.02)
        assert outer[:, 0].min() - 4 == pytest.approx(left, abs=0.02)
        assert outer[:, 1].max() + 4 == pytest.approx(top, abs=0.02)
        if turns > 1:
            assert outer[:, 1].min() - 4 == pytest.approx(bottom, abs=0.02)


# layout reading

def test_block_pairs_are_named_oriented_and_computed(normal):
    pairs = normal
    assert set(pairs) == {("XLP", "XLE"), ("XLP", "XLC"), ("XLE", "XLC")}
    turns = {"XLP": placed(LP, 90, x=312.68, y=156.34), "XLE": placed(LE, 270, x=338.39, y=123.23),
             "XLC": placed(LC, 0, x=426.51, y=266.73)}
    inductance = {"XLP": LP.inductance(), "XLE": LE.inductance(), "XLC": LC.inductance()}
    for (first, second), pair in pairs.items():
        assert pair.first.source == "pcell"
        expected = coupling.mutual(turns[first], turns[second])
        assert pair.mutual == pytest.approx(expected, rel=1e-9, abs=0)
        assert pair.k == pytest.approx(expected / math.sqrt(inductance[first] * inductance[second]), rel=1e-9, abs=0)
        assert -0.05 < pair.k < -0.002
    assert pairs[("XLP", "XLE")].first.nets == ("base1", "vb1")


def test_placed_pair_against_the_dipole_hand_calculation(normal):
    # Two coplanar spirals as magnetic dipoles: M = -mu0 m1 m2 / (4 pi D^3), m the sum of the turn areas and D
    # the distance of the centres. So close, the dipole term alone reads 20 to 40% low, which still tells a
    # factor of 2 or a swapped sign.
    pair = normal[("XLE", "XLC")]
    moments = [sum(area(loop) for loop in placed.loops) * 1e-12 for placed in (pair.first, pair.second)]
    centres = [np.mean(np.concatenate(placed.loops), axis=0) for placed in (pair.first, pair.second)]
    distance = np.linalg.norm(centres[0] - centres[1]) * 1e-6
    dipole = -MU0 * moments[0] * moments[1] / (4 * math.pi * distance ** 3)
    assert 1.0 < pair.mutual / dipole < 1.6


def test_lead_order_sets_the_sign(drawn, block, normal):
    # Le with its labels swapped: the netlist's p (e1) now sits on LB, so its current runs counter-clockwise.
    _, netlist = block
    plan = json.loads(json.dumps(PLAN))
    plan[1]["nets"] = {"LA": "VSS", "LB": "e1"}
    swapped = by_names(coupling.coupling_from_gds(draw(drawn, plan, "swapped"), "lna", netlist))
    assert swapped[("XLP", "XLE")].k == pytest.approx(-normal[("XLP", "XLE")].k, rel=1e-9, abs=0)
    assert swapped[("XLE", "XLC")].k == pytest.approx(-normal[("XLE", "XLC")].k, rel=1e-9, abs=0)
    assert swapped[("XLP", "XLC")].k == pytest.approx(normal[("XLP", "XLC")].k, rel=1e-9, abs=0)


def test_mirrored_instance_flips_the_sign(drawn, block, normal):
    _, netlist = block
    plan = json.loads(json.dumps(PLAN))
    plan[2].update(rotation=180, mirror=True)
    mirrored = by_names(coupling.coupling_from_gds(draw(drawn, plan, "mirrored"), "lna", netlist))
    assert mirrored[("XLP", "XLC")].k == pytest.approx(-normal[("XLP", "XLC")].k, rel=1e-9, abs=0)
    assert mirrored[("XLE", "XLC")].k == pytest.approx(-normal[("XLE", "XLC")].k, rel=1e-9, abs=0)
    assert mirrored[("XLP", "XLE")].k == pytest.approx(normal[("XLP", "XLE")].k, rel=1e-9, abs=0)


def test_gds_without_pcell_context_is_read_from_the_cell_label(drawn, block, normal):
    _, netlist = block
    flat = by_names(coupling.coupling_from_gds(draw(drawn, PLAN, "nocontext", context=False), "lna", netlist))
    assert {pair.first.source for pair in flat.values()} == {"label"}
    for names, pair in normal.items():
        assert flat[names].k == pytest.approx(pair.k, rel=1e-9, abs=0)


def test_unlabelled_leads_are_matched_by_geometry(drawn, block):
    _, netlist = block
    plan = [dict(item, nets={}) for item in PLAN]
    pairs = by_names(coupling.coupling_from_gds(draw(drawn, plan, "unlabelled"), "lna", netlist))
    assert set(pairs) == {("XLP", "XLE"), ("XLP", "XLC"), ("XLE", "XLC")}


def test_nets_match_through_any_of_their_labels():
    wanted = {"XLP": ("base1", "vb1", LP), "XLE": ("e1", "VSS", LE)}
    assert coupling.match(LP, ("base1,rfbase", "vb1"), wanted, "here") == ("XLP", ("base1", "vb1"), False)
    assert coupling.match(LP, ("vb1", "rfbase,BASE1"), wanted, "here") == ("XLP", ("base1", "vb1"), True)
    assert coupling.match(LP, (None, "base1"), wanted, "here") == ("XLP", ("base1", "vb1"), True)
    assert coupling.match(LP, ("vb1", None), wanted, "here") == ("XLP", ("base1", "vb1"), True)
    assert coupling.match(LP, ("base1", None), wanted, "here") == ("XLP", ("base1", "vb1"), False)
    assert coupling.match(LP, (None, None), wanted, "here") == ("XLP", ("base1", "vb1"), False)
    with pytest.raises(CouplingError, match="one lead on net e1"):
        coupling.match(LP, ("e1", None), wanted, "here")
    with pytest.raises(CouplingError, match="both leads"):
        coupling.match(LP, ("vb1", "vb1,base1"), wanted, "here")
    with pytest.raises(CouplingError, match="drawn as"):
        coupling.match(LP, ("e1", "VSS"), wanted, "here")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CouplingError, match="does not exist"):
        coupling.coupling_from_gds(tmp_path / "none.gds", "lna", None)


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(CouplingError, match="failed"):
        coupling.coupling_from_gds(garbled, "lna", None)


def test_truncated_gds_fails(block, tmp_path):
    gds, netlist = block
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    with pytest.raises(CouplingError, match="failed"):
        coupling.coupling_from_gds(truncated, "lna", netlist)


def test_wrong_cell_fails(block):
    gds, netlist = block
    with pytest.raises(CouplingError, match="no cell"):
        coupling.coupling_from_gds(gds, "nocell", netlist)


def test_layout_without_spirals_fails(drawn):
    with pytest.raises(CouplingError, match="holds no inductor2"):
        coupling.coupling_from_gds(draw(drawn, [], "empty"), "lna", None)


def test_spiral_missing_from_the_layout_fails(drawn, block):
    _, netlist = block
    with pytest.raises(CouplingError, match="XLC"):
        coupling.coupling_from_gds(draw(drawn, PLAN[:2], "two"), "lna", netlist)


def test_spiral_on_nets_of_no_netlist_spiral_fails(drawn, block):
    _, netlist = block
    plan = json.loads(json.dumps(PLAN))
    plan[2]["nets"] = {"LA": "VCC", "LB": "RFOUT"}
    with pytest.raises(CouplingError, match="no inductor2 of the netlist joins"):
        coupling.coupling_from_gds(draw(drawn, plan, "stray"), "lna", netlist)


def test_spiral_drawn_unlike_its_netlist_namesake_fails(block, tmp_path):
    gds, _ = block
    netlist = schematic(tmp_path, {"XLP": LP, "XLE": Spiral(8, 2.1, 140, 3), "XLC": LC})
    with pytest.raises(CouplingError, match="XLE"):
        coupling.coupling_from_gds(gds, "lna", netlist)


def test_garbled_netlist_fails(block, tmp_path):
    gds, _ = block
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt lna RFIN RFOUT VCC VSS\nXLP base1 vb1 VSS inductor2 w=10u s=2.1u d=abc nr_r=4\n.ends\n")
    with pytest.raises(CouplingError):
        coupling.coupling_from_gds(gds, "lna", garbled)


# K lines

def test_k_lines_name_the_flattened_series_inductors(normal):
    lines = coupling.k_lines(list(normal.values()), "xdut")
    assert lines[0].startswith("kcouple_xlp_xle l.xdut.xlp.l1 l.xdut.xle.l1 -")
    assert len(lines) == 3


def test_ngspice_takes_the_dot_at_p(tmp_path):
    # Two spirals in series, measured at 10 MHz: L = L1 + L2 + 2M when both run p to m, and L1 + L2 - 2M
    # when the second is turned round. k = 0.3 keeps the difference far above the series R.
    model = ROOT / "models" / "inductor2.lib"
    first, second = LE.spice_params(), LC.spice_params()

    def measured(order, name):
        folder = tmp_path / name
        folder.mkdir()
        params = lambda values: " ".join(f"{key}={value}" for key, value in values.items())
        deck = (f"series spirals\n.include \"{model}\"\n"
                f"xa 1 2 0 inductor2 {params(first)} shunt=0\nxb {order} 0 inductor2 {params(second)} shunt=0\n"
                "kab l.xa.l1 l.xb.l1 0.3\nv1 1 0 dc 0 ac 1\n.ac lin 1 10meg 10meg\n"
                ".control\nset num_threads=1\nrun\nlet lseries = imag(-1/i(v1))/(2*pi*10e6)\nprint lseries\n"
                "quit\n.endc\n.end\n")
        (folder / "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        assert done.returncode == 0, done.stdout + done.stderr
        return float(re.search(r"lseries\s*=\s*(\S+)", done.stdout)[1])

    mutual = 0.3 * math.sqrt(LE.inductance() * LC.inductance())
    total = LE.inductance() + LC.inductance()
    assert measured("2 0", "aiding") == pytest.approx(total + 2 * mutual, rel=1e-3, abs=0)
    assert measured("0 2", "opposing") == pytest.approx(total - 2 * mutual, rel=1e-3, abs=0)
