"""RF ground returns: resistance from a device terminal to the VSS pin."""

import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from kiemat import partial, pex, returns

CASES = Path(__file__).resolve().parent / "cases"
BLOCK = CASES / "returns_block.spice"


def measured(text):
    return {name: ohm for name, _, _, _, ohm in returns.returns(text, "case")}


def test_series_and_parallel_paths():
    found = measured(BLOCK.read_text())
    assert found == pytest.approx({"le": 1.9, "c1": 2.9, "c_dec": 2.4, "c2": 5.4, "lp_c1": 0.5}, rel=1e-9, abs=0)


def test_bridge_against_hand_formula():
    # a to c 1, a to d 2, c to b 3, d to b 4, c to d 5 (ohm); by the bridge formula
    r1, r2, r3, r4, r5 = 1.0, 2.0, 3.0, 4.0, 5.0
    hand = ((r1 * r2 * (r3 + r4) + r3 * r4 * (r1 + r2) + r5 * (r1 + r3) * (r2 + r4))
            / ((r1 + r2) * (r3 + r4) + r5 * (r1 + r2 + r3 + r4)))
    network = [("a", "c", r1), ("a", "d", r2), ("c", "b", r3), ("d", "b", r4), ("c", "d", r5)]
    assert returns.resistance(network, "a", "b") == pytest.approx(hand, rel=1e-9, abs=0)
    assert returns.resistance(network, "b", "a") == pytest.approx(hand, rel=1e-9, abs=0)
    assert hand == pytest.approx(170 / 71, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new, worst", [("Rpex7 VSS__5 VSS__4 4.5", "Rpex7 VSS__5 VSS__4 4.5", "c2"),
                                             ("Rpex7 VSS__5 VSS__4 4.5", "Rpex7 VSS__5 VSS__4 0.5", "c1")])
def test_greatest_return_either_way(tmp_path, capsys, old, new, worst):
    path = tmp_path / "block.spice"
    path.write_text(BLOCK.read_text().replace(old, new))
    assert returns.main([str(path)]) == 0
    printed = capsys.readouterr().out
    expected = {"c2": "5.4", "c1": "2.9"}[worst]
    assert f"return_max_ohm = {expected} ({worst})" in printed
    assert "| c_dec | XCDEC at VSS__3 | VSS pin | 2.400 |" in printed


@pytest.mark.parametrize("old, new, why", [
    ("Rpex7 VSS__5 VSS__4 4.5\n", "", "no wiring resistor touches VSS__5"),
    ("Rpex7 VSS__5 VSS__4 4.5", "Rpex7 VSS__5 VSS__6 4.5", "VSS__5 and VSS are not joined by wiring"),
    ("XC2 vcas VSS__5", "XC2 VSS__5 vcas", "XC2 terminal 2 is on vcas, not on VSS"),
    ("XC2 vcas VSS__5 cap_cmim w=45u l=45u m=1\n", "", "has no XC2"),
    (".subckt lna RFIN RFOUT VCC VSS", ".subckt lna RFIN RFOUT VCC GND", "VSS is no port of lna"),
    ("Rpex7 VSS__5 VSS__4 4.5", "Rpex7 VSS__5 VSS__4 4.5q", "line 17"),
    ("Rpex7 VSS__5 VSS__4 4.5", "Rpex7 VSS__5 VSS__4", "line 17"),
])
def test_broken_input_fails(old, new, why):
    text = BLOCK.read_text()
    assert old in text
    with pytest.raises(returns.ReturnError, match=why):
        returns.returns(text.replace(old, new), "case")


def test_no_wiring_fails():
    text = "\n".join(line for line in BLOCK.read_text().splitlines() if not line.startswith("Rpex"))
    with pytest.raises(returns.ReturnError, match="holds no wiring resistance"):
        returns.returns(text, "case")


def test_zero_resistor_fails():
    with pytest.raises(returns.ReturnError, match="has 0.0 ohm"):
        returns.resistance([("a", "b", 0.0), ("b", "c", 1.0)], "a", "c")


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    assert returns.main([str(tmp_path / "none.spice")]) == 1
    assert "kiemat.returns:" in capsys.readouterr().err
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\xff\xfe\x00garbled")
    assert returns.main([str(garbled)]) == 1


def test_against_ngspice(tmp_path):
    # the same wiring in ngspice: 1 A into each terminal with the pin grounded
    text = BLOCK.read_text()
    wires = [line.split()[:4] for line in text.splitlines() if line.startswith("Rpex")]
    found = returns.returns(text, "case")
    for name, _, node, end, ohm in found:
        deck = ["return path", *(" ".join(words) for words in wires), f"Vpin {end} 0 0", f"Iin 0 {node} 1",
                ".control", "op", f"print v({node})", ".endc", ".end", ""]
        (tmp_path / f"{name}.cir").write_text("\n".join(deck))
        done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=tmp_path, capture_output=True, text=True,
                              timeout=60, env=dict(os.environ, OMP_NUM_THREADS="1"))
        assert done.returncode == 0, done.stdout + done.stderr
        match = re.search(rf"^v\({node.lower()}\) = ([-+0-9.eE]+)", done.stdout, re.MULTILINE)
        assert match, done.stdout
        assert float(match[1]) == pytest.approx(ohm, rel=1e-6, abs=0)


# partial inductance along the drawn path

GROUND = CASES / "returns_ground.json"
LE_ONLY = [entry for entry in returns.RETURNS if entry[0] == "le"]
LE_C2 = [entry for entry in returns.RETURNS if entry[0] in ("le", "c2")]


def ground(**changes):
    layout = json.loads(GROUND.read_text())
    layout.update(changes)
    return layout


def circuit():
    return pex.read_netlist(BLOCK.read_text(), "case", "lna")


def inductance(layout=None, wanted=LE_C2):
    return returns.return_inductance(layout or ground(), circuit(), "case", "VSS", wanted)


def ruehli_bar(length, width, thickness):
    return partial.MU0 * length * 1e-6 / (2 * math.pi) * (math.log(2 * length / (width + thickness)) + 0.5
                                                         + 0.2235 * (width + thickness) / length)


def test_straight_return_against_a_hand_calculation():
    names, devices, nodes, matrix, segments = inductance(wanted=LE_ONLY)
    assert (names, devices, nodes) == (["le"], ["XLE"], ["VSS__1"])
    (segment,) = segments[0]
    assert (segment.axis, segment.layer, segment.width) == ("y", "Metal3", 4.0)
    assert segment.length == pytest.approx(198.0, abs=0.5)
    # 198 um of 4 um Metal3 by Ruehli's bar formula: 0.2 uH/m x 198 um x (ln(396/4.49) + 0.5 + 0.005) = 197.3 pH
    assert matrix[0][0] == pytest.approx(197.3e-12, rel=5e-3, abs=0)
    assert matrix[0][0] == pytest.approx(ruehli_bar(segment.length, 4.0, 0.49), rel=2e-3, abs=0)


@pytest.mark.xfail(strict=True, reason="a run split at the junction with another return sums to 0.1% more: "
                   "collinear pieces couple as filaments at d = 0, the whole run by its GMD")
def test_le_return_alone_and_shared_agree_exactly():
    names, _, _, matrix, _ = inductance(wanted=LE_C2)
    le = names.index("le")
    assert matrix[le][le] == pytest.approx(inductance(wanted=LE_ONLY)[3][0][0], rel=1e-9, abs=0)


@pytest.mark.parametrize("wanted", [LE_C2, LE_C2[::-1]])
def test_two_returns_share_the_trunk_in_either_order(wanted):
    names, _, _, matrix, segments = inductance(wanted=wanted)
    le, c2 = names.index("le"), names.index("c2")
    shared = [segment for segment in segments[le] if any(segment is other for other in segments[c2])]
    assert shared and shared[-1] is segments[le][-1]
    # the trunk from the branch at y = 100 um down to the pin at y = 1 um
    assert sum(segment.length for segment in shared) == pytest.approx(99.0, abs=1.0)
    assert matrix[le][le] == pytest.approx(inductance(wanted=LE_ONLY)[3][0][0], rel=2e-3, abs=0)
    assert matrix[le][c2] == pytest.approx(matrix[c2][le], rel=1e-12, abs=0)
    assert 0 < matrix[le][c2] < math.sqrt(matrix[le][le] * matrix[c2][c2])
    # C2's path: plate centre to the vias near 101.5, 99.5 um (21 + 3 um), the branch (101.5 um), the trunk (99 um)
    assert sum(segment.length for segment in segments[c2]) == pytest.approx(21 + 3 + 101.5 + 99, abs=2.0)


@pytest.mark.parametrize("offset, passes", [(1.9, True), (2.1, False)])
def test_terminal_distance_at_its_limit(offset, passes):
    layout = ground()
    layout["spirals"][0]["ends"]["LB"] = [-2 - offset, 199, 2, "VSS"]
    if passes:
        inductance(layout, LE_ONLY)
    else:
        with pytest.raises(returns.ReturnError, match="not on the ground net's Metal3"):
            inductance(layout, LE_ONLY)


def broken(name):
    layout = ground()
    if name == "no pin":
        layout["pins"] = []
    elif name == "two pins":
        layout["pins"].append([0, 150, 2])
    elif name == "island":
        layout["metals"][2][0] = [-2, 0, 2, 150]
        layout["metals"][2].append([-2, 151, 2, 200])
    elif name == "cap on another net":
        layout["capacitors"][0]["net"] = "vcas"
    elif name == "two caps alike":
        layout["capacitors"].append(dict(layout["capacitors"][0]))
    elif name == "spiral lead on another net":
        layout["spirals"][0]["ends"]["LB"][3] = "e1"
    elif name == "metals short":
        layout["metals"] = layout["metals"][:6]
    elif name == "no metal":
        layout["metals"] = [[] for _ in range(7)]
    return layout


@pytest.mark.parametrize("name, why", [
    ("no pin", "0 VSS pins"), ("two pins", "2 VSS pins"), ("island", "XLE is not joined"),
    ("cap on another net", "XC2 matches 0 terminals"), ("two caps alike", "XC2 matches 2 terminals"),
    ("spiral lead on another net", "XLE matches 0 terminals"), ("metals short", "6 metals"),
    ("no metal", "has no metal"),
])
def test_broken_layout_fails(name, why):
    with pytest.raises(returns.ReturnError, match=why):
        inductance(broken(name))


def test_device_missing_or_off_ground_fails():
    text = BLOCK.read_text()
    for old, new, why in (("XC2 vcas VSS__5 cap_cmim w=45u l=45u m=1\n", "", "has no XC2"),
                          ("XC2 vcas VSS__5", "XC2 VSS__5 vcas", "not on VSS"),
                          ("XC2 vcas VSS__5 cap_cmim w=45u", "XC2 vcas VSS__5 rppd w=45u", "a rppd")):
        changed = pex.read_netlist(text.replace(old, new), "case", "lna")
        with pytest.raises(returns.ReturnError, match=why):
            returns.return_inductance(ground(), changed, "case", "VSS", LE_C2)


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(returns.ReturnError, match="does not exist"):
        returns.read_ground(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(returns.ReturnError, match="reading"):
        returns.read_ground(garbled)


def test_command_with_a_missing_layout_fails(tmp_path, capsys):
    assert returns.main([str(BLOCK), "--gds", str(tmp_path / "none.gds")]) == 1
    assert "none.gds does not exist" in capsys.readouterr().err


# raster: a cut joins two metal planes at its pixel

SQUARE = [[0.0, 0.0, 10.0, 10.0]]


def via3_raster(cut=True):
    metals = [[], [], SQUARE, SQUARE, [], [], []]
    side = 0.19
    box = [5.1 - side / 2, 5.1 - side / 2, 5.1 + side / 2, 5.1 + side / 2]
    cuts = [[], [], [box] if cut else [], [], [], []]
    return returns.Raster(metals, cuts)


def test_via3_cut_gives_one_via_pixel():
    raster = via3_raster()
    # pixels of 0.5 um from -0.5 um, so the cut (5.005 to 5.195 um) lies in pixel 11, 5.0 to 5.5 um, on each axis
    assert (raster.left, raster.bottom, raster.pixel) == (-0.5, -0.5, 0.5)
    assert raster.planes[2, 11, 11] and raster.planes[3, 11, 11]
    assert list(zip(*(axis.tolist() for axis in raster.vias.nonzero()))) == [(2, 11, 11)]


def test_via3_cut_joins_metal3_and_metal4():
    path = returns.shortest_tree(via3_raster(), (2, 1, 1))
    pixels = path((3, 20, 20), "the far corner of Metal4")
    changes = [(one, other) for one, other in zip(pixels, pixels[1:]) if one[0] != other[0]]
    assert changes == [((3, 11, 11), (2, 11, 11))]
    with pytest.raises(returns.ReturnError, match="not joined"):
        returns.shortest_tree(via3_raster(cut=False), (2, 1, 1))((3, 20, 20), "the far corner of Metal4")
