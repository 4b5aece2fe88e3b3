"""RF ground returns: resistance from a device terminal to the VSS pin."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from kiemat import returns

CASES = Path(__file__).resolve().parent / "cases"
BLOCK = CASES / "returns_block.spice"


def measured(text):
    return {name: ohm for name, _, _, _, ohm in returns.returns(text, "case")}


def test_series_and_parallel_paths():
    found = measured(BLOCK.read_text())
    assert found == pytest.approx({"le": 1.9, "c1": 2.9, "c_dec": 2.4, "c2": 5.4, "lp_c1": 0.5}, rel=1e-9)


def test_bridge_against_hand_formula():
    # a to c 1, a to d 2, c to b 3, d to b 4, c to d 5 (ohm); by the bridge formula
    r1, r2, r3, r4, r5 = 1.0, 2.0, 3.0, 4.0, 5.0
    hand = ((r1 * r2 * (r3 + r4) + r3 * r4 * (r1 + r2) + r5 * (r1 + r3) * (r2 + r4))
            / ((r1 + r2) * (r3 + r4) + r5 * (r1 + r2 + r3 + r4)))
    network = [("a", "c", r1), ("a", "d", r2), ("c", "b", r3), ("d", "b", r4), ("c", "d", r5)]
    assert returns.resistance(network, "a", "b") == pytest.approx(hand, rel=1e-9)
    assert returns.resistance(network, "b", "a") == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(170 / 71, rel=1e-9)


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
        assert float(match[1]) == pytest.approx(ohm, rel=1e-6)
