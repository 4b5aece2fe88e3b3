"""Coupled bench: the return inductors and K lines it adds to signoff's netlist, and its run deck."""

import importlib.util
import math
from pathlib import Path

import pytest

from kiemat import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BLOCK = CASES / "returns_block.spice"

spec = importlib.util.spec_from_file_location("coupled", ROOT / "benches" / "coupled.py")
coupled = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupled)

ENTRIES = [("le", "XLE", "VSS__1", 75e-12), ("c2", "XC2", "VSS__5", 440e-12)]


def test_returns_go_between_the_device_and_its_old_node():
    text = coupled.with_returns(BLOCK.read_text(), "lna", ENTRIES)
    lines = text.split("\n")
    assert "XLE e1 ret_le VSS inductor2 w=6u s=2.1u d=100.068u nr_r=3 shunt=0" in lines
    assert "XC2 vcas ret_c2 cap_cmim w=45u l=45u m=1" in lines
    ends = lines.index(".ends lna")
    assert lines[ends - 2:ends] == ["Lret_le ret_le VSS__1 7.500000e-11", "Lret_c2 ret_c2 VSS__5 4.400000e-10"]
    # the rest of the netlist is as it was
    assert [line for line in lines if not line.startswith("Lret") and "ret_" not in line] == \
        [line for line in BLOCK.read_text().split("\n") if not line.startswith(("XLE", "XC2"))]


@pytest.mark.parametrize("old, new, why", [
    ("XC2 vcas VSS__5 cap_cmim w=45u l=45u m=1\n", "", "no xc2"),
    ("XC2 vcas VSS__5", "XC2 vcas VSS__4", "XC2 is not on VSS__5"),
    ("XC2 vcas VSS__5", "XC2 VSS__5 VSS__5", "on no single terminal"),
    (".subckt lna", ".subckt other", "no xc2, xle in lna"),
])
def test_netlist_without_the_device_or_node_fails(old, new, why):
    text = BLOCK.read_text()
    assert old in text
    with pytest.raises(coupled.BenchError, match=why):
        coupled.with_returns(text.replace(old, new), "lna", ENTRIES)


def test_k_lines_of_the_returns():
    matrix = [[100e-12, 30e-12, 0.0], [30e-12, 400e-12, -50e-12], [0.0, -50e-12, 250e-12]]
    lines = coupled.return_k_lines(["le", "c1", "c2"], matrix)
    assert lines == ["kret_le_c1 l.xdut.lret_le l.xdut.lret_c1 1.500000e-01",
                     "kret_le_c2 l.xdut.lret_le l.xdut.lret_c2 0.000000e+00",
                     f"kret_c1_c2 l.xdut.lret_c1 l.xdut.lret_c2 {-50 / math.sqrt(400 * 250):.6e}"]


@pytest.mark.parametrize("mutual, passes", [(199.9e-12, True), (200.1e-12, False), (-200.1e-12, False)])
def test_return_coupling_at_its_limit(mutual, passes):
    # k = M / sqrt(100 pH x 400 pH) must stay under 1 in magnitude
    matrix = [[100e-12, mutual], [mutual, 400e-12]]
    if passes:
        assert coupled.return_k_lines(["a", "b"], matrix)
    else:
        with pytest.raises(coupled.BenchError, match="couple with k"):
            coupled.return_k_lines(["a", "b"], matrix)


def test_return_without_inductance_fails():
    with pytest.raises(coupled.BenchError, match="no positive inductance"):
        coupled.return_k_lines(["a", "b"], [[0.0, 0.0], [0.0, 1e-10]])


def header(tmp_path, *params):
    path = tmp_path / "header.spice"
    path.write_text("\n".join(["* typ_0", ".lib /kit/cornerHBT.lib hbt_typ", ".temp 0", ".param vdd=1.5", *params]))
    return path


def test_deck_puts_the_header_parameters_after_the_bench(tmp_path):
    text = coupled.deck(ROOT / "benches" / "sp.sp", header(tmp_path, ".param lvss=0"), tmp_path / "net.spice",
                        ["kcouple_a l.xdut.xa.l1 l.xdut.xb.l1 -1e-2"])
    lines = text.split("\n")
    assert lines[0] == (ROOT / "benches" / "sp.sp").read_text().split("\n")[0]
    assert lines.index(f'.include "{(tmp_path / "net.spice").resolve()}"') < lines.index("xdut RFIN RFOUT VCC VSS lna")
    assert lines.index("kcouple_a l.xdut.xa.l1 l.xdut.xb.l1 -1e-2") < lines.index(".control")
    bench_default, last = lines.index(".param lvcc=1n lvss=0.2n"), max(
        number for number, line in enumerate(lines) if line == ".param lvss=0")
    assert bench_default < last < lines.index(".end")
    assert lines[-2:] == [".end", ""]


def test_deck_with_its_own_include_or_no_title_fails(tmp_path):
    own = tmp_path / "own.sp"
    own.write_text("title\n.include models.lib\n.end\n")
    with pytest.raises(coupled.BenchError, match="includes files of its own"):
        coupled.deck(own, header(tmp_path), tmp_path / "net.spice", [])
    bare = tmp_path / "bare.sp"
    bare.write_text(".param a=1\n.end\n")
    with pytest.raises(coupled.BenchError, match="no title line"):
        coupled.deck(bare, header(tmp_path), tmp_path / "net.spice", [])


def test_block_instance_is_found_once():
    assert coupled.block_instance((ROOT / "benches" / "sp.sp").read_text()) == "xdut"
    with pytest.raises(coupled.BenchError):
        coupled.block_instance("title\nxone a b c d lna\nxtwo a b c d lna\n")
    with pytest.raises(coupled.BenchError):
        coupled.block_instance("title\nr1 a b 1k\n")


def test_bench_outside_signoff_fails(capsys):
    assert coupled.main([], env={}) == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP not set" in capsys.readouterr().err


def test_missing_inputs_or_a_garbled_temperature_fail(tmp_path, capsys):
    env = {"SIGNOFF_HEADER": str(header(tmp_path)), "SIGNOFF_NETLIST": str(BLOCK), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_TEMP": "0"}
    assert coupled.main(["--gds", str(tmp_path / "none.gds")], env=env) == 1
    assert "none.gds does not exist" in capsys.readouterr().err
    assert coupled.main([], env=env | {"SIGNOFF_NETLIST": str(tmp_path / "none.spice")}) == 1
    assert "none.spice does not exist" in capsys.readouterr().err
    assert coupled.main([], env=env | {"SIGNOFF_TEMP": "cold"}) == 1
    assert "SIGNOFF_TEMP is 'cold'" in capsys.readouterr().err


def test_a_failed_simulation_fails_the_run(tmp_path):
    deck = "failing deck\nv1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nnosuchcommand\nquit\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.execute(deck, tmp_path, 27.0, ("x",))
