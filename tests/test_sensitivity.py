"""Series resistor insertion of the sensitivity script, on a two-line divider and on the schematic."""

import importlib.util

import pytest

from kiemat import ngspice

ROOT = ngspice.ROOT
PAIR = ROOT / "tests" / "cases" / "sensitivity_pair.spice"
SCHEMATIC = ROOT / "cells" / "lna.spice"

spec = importlib.util.spec_from_file_location("sensitivity", ROOT / "benches" / "sensitivity.py")
sensitivity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sensitivity)

PATHS = {"up_top": ("XUP", 1, "top"), "up_mid": ("XUP", 2, "mid"), "down_mid": ("XDOWN", 1, "mid")}


def test_resistor_goes_between_the_terminal_and_its_net():
    text = sensitivity.insert(PAIR.read_text(), "pair", {"down_mid": 1000}, PATHS)
    lines = text.split("\n")
    assert "XDOWN rs_down_mid bottom part r=1k" in lines
    ends = lines.index(".ends pair")
    assert lines[ends - 1] == "Rs_down_mid rs_down_mid mid 1000"
    assert [line for line in lines if "rs_" not in line] == \
        [line for line in PAIR.read_text().split("\n") if not line.startswith("XDOWN")]


def test_both_terminals_of_one_instance():
    text = sensitivity.insert(PAIR.read_text(), "pair", {"up_top": 0.25, "up_mid": "0.5"}, PATHS)
    lines = text.split("\n")
    assert "XUP rs_up_top rs_up_mid part r=1k" in lines
    assert "Rs_up_top rs_up_top top 0.25" in lines
    assert "Rs_up_mid rs_up_mid mid 0.5" in lines


def test_divider_in_ngspice(tmp_path):
    # 1 kohm more below mid: v(mid) goes from 1/2 to 2/3 of 1 V
    netlist = tmp_path / "pair.spice"
    netlist.write_text(sensitivity.insert(PAIR.read_text(), "pair", {"down_mid": 1000}, PATHS))
    deck = "\n".join(["divider", f'.include "{netlist}"', "xdut top 0 pair", "Vtop top 0 1", ".op", ".control",
                      "run", "let mid_v = v(xdut.mid)", "print mid_v", "quit", ".endc", ".end", ""])
    folder = tmp_path / "run"
    folder.mkdir()
    found = ngspice.execute(deck, folder, 27.0, ["mid_v"])
    assert found.figures["mid_v"] == pytest.approx(2 / 3, rel=1e-6)


@pytest.mark.parametrize("text, series, why", [
    (None, {"down_mid": 0}, "must be above 0"),
    (None, {"down_mid": -0.1}, "must be above 0"),
    (None, {"down_mid": float("nan")}, "must be above 0"),
    (None, {"down_mid": "1k"}, "is not a resistance"),
    (None, {"nowhere": 1}, "no path 'nowhere'"),
    (None, {"up_mid": 1, "up_mid_again": 1}, "already has a resistor"),
    (("XDOWN mid", "XDOWN top"), {"down_mid": 1}, "on top, not mid"),
    (("XDOWN mid bottom part r=1k\n", ""), {"down_mid": 1}, "no XDOWN in pair"),
    (("XUP top mid", "XUP top mid\nXUP top"), {"up_top": 1}, "XUP appears twice"),
    (("bottom part r=1k", "bottom part\n+ r=1k"), {"down_mid": 1}, "continued on the next line"),
    ((".ends pair", ""), {"down_mid": 1}, "pair has no .ends before"),
    ((".subckt pair", ".subckt nokit"), {"down_mid": 1}, "no whole subcircuit pair"),
])
def test_missing_or_garbled_input_fails(text, series, why):
    netlist = PAIR.read_text()
    if text:
        assert text[0] in netlist
        netlist = netlist.replace(text[0], text[1], 1)
    paths = dict(PATHS, up_mid_again=PATHS["up_mid"])
    with pytest.raises(sensitivity.SensitivityError, match=why):
        sensitivity.insert(netlist, "pair", series, paths)


@pytest.mark.parametrize("ohms, passes", [(0.0, False), (1e-3, True)])
def test_resistance_at_its_floor(ohms, passes):
    if passes:
        text = sensitivity.insert(PAIR.read_text(), "pair", {"down_mid": ohms}, PATHS)
        assert "Rs_down_mid rs_down_mid mid 0.001" in text.split("\n")
    else:
        with pytest.raises(sensitivity.SensitivityError, match="must be above 0"):
            sensitivity.insert(PAIR.read_text(), "pair", {"down_mid": ohms}, PATHS)


def test_netlist_cut_short_fails():
    netlist = PAIR.read_text().split(".ends pair")[0]
    with pytest.raises(sensitivity.SensitivityError, match="no whole subcircuit pair"):
        sensitivity.insert(netlist, "pair", {"down_mid": 1}, PATHS)


@pytest.mark.parametrize("terminal, passes", [(0, False), (1, True), (2, True), (3, False)])
def test_terminal_at_each_end(terminal, passes):
    # XUP has two terminals; its third positional word is the subcircuit
    paths = {"probe": ("XUP", terminal, ("top", "top", "mid", "part")[terminal])}
    if passes:
        assert sensitivity.insert(PAIR.read_text(), "pair", {"probe": 1}, paths)
    else:
        with pytest.raises(sensitivity.SensitivityError, match="has no terminal"):
            sensitivity.insert(PAIR.read_text(), "pair", {"probe": 1}, paths)


def test_primitive_instance_fails():
    paths = {"probe": ("Rpart", 1, "p")}
    with pytest.raises(sensitivity.SensitivityError, match="not a subcircuit instance"):
        sensitivity.insert(PAIR.read_text(), "part", {"probe": 1}, paths)


def test_every_path_lands_on_the_schematic():
    text = sensitivity.insert(SCHEMATIC.read_text(), "lna", dict.fromkeys(sensitivity.PATHS, 0.3))
    added = [line for line in text.split("\n") if line.startswith("Rs_")]
    assert len(added) == len(sensitivity.PATHS) == 11
    assert "XLE e1 rs_le_return VSS inductor2 w=6u s=2.1u d=100.068u nr_r=3" in text.split("\n")


def test_command_line(tmp_path):
    out = tmp_path / "out.spice"
    assert sensitivity.main([str(PAIR), "-o", str(out), "--cell", "pair", "q1_le=0.2"]) == 1
    assert not out.exists()
    assert sensitivity.main([str(tmp_path / "none.spice"), "-o", str(out), "q1_le=0.2"]) == 1
    assert sensitivity.main([str(SCHEMATIC), "-o", str(out), "q1_le"]) == 1
    assert sensitivity.main([str(SCHEMATIC), "-o", str(out), "q1_le=0.2", "lp_c1=0.3"]) == 0
    lines = out.read_text().split("\n")
    assert lines[0].startswith("* Generated by benches/sensitivity.py from ")
    assert "Rs_q1_le rs_q1_le e1 0.2" in lines and "Rs_lp_c1 rs_lp_c1 vb1 0.3" in lines
