"""RF path resistance: the figures of the paths bench, their temperature, the worst path against its limit."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from kiemat import paths

CASES = Path(__file__).resolve().parent / "cases"
BLOCK = CASES / "paths_block.spice"
STAR = CASES / "paths_star.spice"
ROWS = CASES / "paths_rows.toml"

AT_27 = {"rfin_cs_ohm": 0.5, "cs_base_ohm": 0.35, "lp_base_ohm": 0.45, "lp_c1_ohm": 0.2, "c1_return_ohm": 0.3,
         "le_return_ohm": 0.25, "q1_le_ohm": 0.15, "q2_cout_ohm": 0.7, "cout_rfout_ohm": 0.25,
         "cdec_return_ohm": 0.6, "c2_return_ohm": 1.2}

# at 85 C each tc1 resistor is 1 + 58 tc1 times its value: 1.2204 (3.8e-3), 1.203 (3.5e-3), 1.1972 (3.4e-3),
# 1.2146 (3.7e-3); VSS__5 to the pin is then 0.3609 || 0.6 = 0.21654 / 0.9609 ohm
HUB_85 = 0.21654 / 0.9609
AT_85 = {"rfin_cs_ohm": 0.24408 + 0.3, "cs_base_ohm": 0.35, "lp_base_ohm": 0.2406 + 0.25, "lp_c1_ohm": 0.2,
         "c1_return_ohm": 0.1 + HUB_85, "le_return_ohm": 0.05986 + HUB_85, "q1_le_ohm": 0.18045,
         "q2_cout_ohm": 0.85022, "cout_rfout_ohm": 0.3051, "cdec_return_ohm": 0.4 + HUB_85,
         "c2_return_ohm": 1.0 + HUB_85}


def measured(text, temp):
    return {figure: ohm for figure, _, _, ohm in paths.measure(text, "case", temp)}


def run(capsys, *argv, env=None):
    """Exit code, {name: printed number} and stderr of one run of the command."""
    code = paths.main(list(argv), env={} if env is None else env)
    out, err = capsys.readouterr()
    printed = {}
    for line in out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            printed[match[1]] = match[2]
    return code, printed, out, err


def with_values(values):
    """The star case with Rpex1 .. Rpex11 set to values, in the order of paths.PATHS."""
    lines = []
    for line in STAR.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Rpex"):
            words[3] = str(values[int(words[0][4:]) - 1])
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_series_and_parallel_paths_at_27_c():
    assert measured(BLOCK.read_text(), 27.0) == pytest.approx(AT_27, rel=1e-9, abs=0)


def test_tc1_scales_the_wiring_at_85_c():
    assert measured(BLOCK.read_text(), 85.0) == pytest.approx(AT_85, rel=1e-9, abs=0)


def test_tc1_at_0_c():
    # 0.15 ohm x (1 - 27 x 3.5e-3)
    assert measured(BLOCK.read_text(), 0.0)["q1_le_ohm"] == pytest.approx(0.135825, rel=1e-9, abs=0)


def test_against_ngspice_at_85_c(tmp_path):
    # the same wiring in ngspice at 85 C (TNOM 27 C): 1 A into one end with the other grounded
    text = BLOCK.read_text()
    wires = [line for line in text.splitlines() if line.startswith("Rpex")]
    for figure, start, end, ohm in paths.measure(text, "case", 85.0):
        deck = [f"{figure} at 85 C", *wires, f"Vend {end} 0 0", f"Iin 0 {start} 1", ".temp 85", ".control", "op",
                f"print v({start})", ".endc", ".end", ""]
        folder = tmp_path / figure
        folder.mkdir()
        (folder / "path.cir").write_text("\n".join(deck))
        done = subprocess.run(["ngspice", "-b", "path.cir"], cwd=folder, capture_output=True, text=True, timeout=60,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        assert done.returncode == 0, done.stdout + done.stderr
        match = re.search(rf"^v\({start.lower()}\) = ([-+0-9.eE]+)", done.stdout, re.MULTILINE)
        assert match, done.stdout
        assert float(match[1]) == pytest.approx(ohm, rel=1e-6, abs=0)


def test_path_ends_are_the_terminals_on_the_net():
    ends = {figure: (start, end) for figure, start, end, _ in paths.measure(BLOCK.read_text(), "case", 27.0)}
    assert ends["rfin_cs_ohm"] == ("RFIN", "RFIN__1")
    assert ends["cs_base_ohm"] == ("base1__2", "base1__1")
    assert ends["le_return_ohm"] == ("VSS__1", "VSS")
    assert ends["q1_le_ohm"] == ("e1__1", "e1__2")
    assert ends["cout_rfout_ohm"] == ("RFOUT__1", "RFOUT")


def test_swapped_capacitor_plates_change_nothing():
    text = BLOCK.read_text()
    for old, new in (("XCS RFIN__1 base1__2", "XCS base1__2 RFIN__1"), ("XC1 vb1__2 VSS__2", "XC1 VSS__2 vb1__2"),
                     ("XCOUT out__2 RFOUT__1", "XCOUT RFOUT__1 out__2"), ("XC2 vcas__1 VSS__3", "XC2 VSS__3 vcas__1")):
        assert old in text
        text = text.replace(old, new)
    assert measured(text, 27.0) == pytest.approx(AT_27, rel=1e-9, abs=0)


def test_figures_and_ratio_as_signoff_reads_them(capsys):
    env = {"SIGNOFF_NETLIST": str(BLOCK), "SIGNOFF_DIR": "/nonexistent", "SIGNOFF_TEMP": "85"}
    code, printed, out, _ = run(capsys, "--config", str(ROWS), env=env)
    assert code == 0
    assert set(printed) == set(paths.FIGURES) | {"path_worst_ratio"}
    for figure, ohm in AT_85.items():
        assert float(printed[figure]) == pytest.approx(ohm, rel=1e-5, abs=0)
        assert len(printed[figure].replace(".", "").lstrip("0")) >= 4
    # q1_le_ohm 0.18045 against the lesser of its two rows, 0.16 ohm
    assert printed["path_worst_ratio"] == "1.12781"
    assert "* worst path against its limit: q1_le_ohm, 0.180450 ohm of 0.16 ohm" in out.splitlines()
    assert all("=" not in line for line in out.splitlines() if line.startswith("*"))


@pytest.mark.parametrize("figure", paths.FIGURES)
@pytest.mark.parametrize("ohm, over", [(0.301, True), (0.299, False)])
def test_each_path_just_past_and_just_inside_its_limit(tmp_path, capsys, figure, ohm, over):
    values = [0.1] * len(paths.FIGURES)
    values[paths.FIGURES.index(figure)] = ohm
    netlist = tmp_path / "star.spice"
    netlist.write_text(with_values(values))
    limits = [f"--limit={name}=0.300" for name in paths.FIGURES]
    code, printed, out, _ = run(capsys, "--netlist", str(netlist), "--temp", "27", *limits)
    assert code == 0
    assert (float(printed[figure]) > 0.300) is over
    assert float(printed[figure]) == pytest.approx(ohm, rel=1e-9, abs=0)
    assert (float(printed["path_worst_ratio"]) > 1) is over
    assert f"* worst path against its limit: {figure}, " in out


@pytest.mark.parametrize("limits, worst, ratio", [
    (["rfin_cs_ohm=1.0", "q1_le_ohm=0.2"], "q1_le_ohm", "0.750000"),
    (["q1_le_ohm=0.2", "rfin_cs_ohm=1.0"], "q1_le_ohm", "0.750000"),
    (["rfin_cs_ohm=0.55", "q1_le_ohm=0.3"], "rfin_cs_ohm", "0.909091"),
    (["q1_le_ohm=0.3", "rfin_cs_ohm=0.55"], "rfin_cs_ohm", "0.909091"),
])
def test_worst_ratio_either_way(capsys, limits, worst, ratio):
    # rfin_cs_ohm is 0.5 ohm and q1_le_ohm 0.15 ohm at 27 C
    code, printed, out, _ = run(capsys, "--netlist", str(BLOCK), "--temp", "27",
                                *(f"--limit={word}" for word in limits))
    assert code == 0
    assert printed["path_worst_ratio"] == ratio
    assert f"* worst path against its limit: {worst}, " in out


@pytest.mark.parametrize("first, second", [("0.2", "0.16"), ("0.16", "0.2")])
def test_least_of_two_rows_either_way(tmp_path, capsys, first, second):
    config = tmp_path / "rows.toml"
    text = ROWS.read_text()
    assert "max = 0.2\n" in text and "max = 0.16\n" in text
    config.write_text(text.replace("max = 0.2\n", "max = FIRST\n").replace("max = 0.16\n", f"max = {second}\n")
                      .replace("max = FIRST\n", f"max = {first}\n"))
    code, printed, out, _ = run(capsys, "--netlist", str(BLOCK), "--temp", "27", "--config", str(config))
    assert code == 0
    # 0.15 / 0.16 for q1_le_ohm beats 0.5 / 0.6 for rfin_cs_ohm; 0.15 / 0.2 would not
    assert printed["path_worst_ratio"] == "0.937500"
    assert "* worst path against its limit: q1_le_ohm, " in out


def test_no_path_rows_print_no_ratio(tmp_path, capsys):
    config = tmp_path / "lna.toml"
    config.write_text('[[spec]]\nname = "coupled_nf_db"\nfigure = "coupled.nf_db"\nmax = 3.0\n')
    code, printed, out, err = run(capsys, "--netlist", str(BLOCK), "--temp", "27", "--config", str(config))
    assert code == 0
    assert set(printed) == set(paths.FIGURES)
    assert "worst path" not in out
    assert "path_worst_ratio is not printed" in err


@pytest.mark.parametrize("old, new, why", [
    ("XC2 vcas__1 VSS__3 cap_cmim w=45u l=45u m=1\n", "", "has no XC2"),
    ("XCS RFIN__1 base1__2", "XCS vcas__7 base1__2", "XCS has no terminal on RFIN"),
    ("XC1 vb1__2 VSS__2", "XC1 vb1__2 vb1__3", "XC1 has vb1 on terminals 1 and 2"),
    ("XLE e1__2 VSS__1 VSS", "XLE e1__2 island VSS", "XLE has no terminal on VSS"),
    ("Rpex16 e1__1 e1__2 0.15 tc1=0.0035\n", "", "q1_le_ohm: no wiring resistor touches e1__1"),
    ("Rpex15 VSS__3 VSS__5 1", "Rpex15 VSS__3 VSS__6 1", "c2_return_ohm: VSS__3 and VSS are not joined"),
    (".subckt lna RFIN RFOUT VCC VSS", ".subckt lna RFIN RFOUT VCC GND", "VSS is no port of lna"),
    ("Rpex7 vb1__1 vb1__2 0.6", "Rpex7 vb1__1 vb1__2 0.6q", "line 22"),
    ("Rpex9 VSS__5 VSS 0.3 tc1=0.0035", "Rpex9 VSS__5 VSS 0.3 tc1=0.0035x", "line 24"),
    ("Rpex9 VSS__5 VSS 0.3 tc1=0.0035", "Rpex9 VSS__5 VSS 0.3 tc1=", "line 24"),
    ("Rpex9 VSS__5 VSS 0.3 tc1=0.0035", "Rpex9 VSS__5 VSS 0.3 tc2=0.0035", "line 24"),
    ("Rpex12 VSS__1 VSS__5 0.05 tc1=0.0034", "Rpex12 VSS__1 VSS__5 0.05 tc1=-0.2", "between VSS__1 and VSS__5 is -0.53 ohm at 85 C"),
])
def test_broken_netlist_fails(old, new, why):
    text = BLOCK.read_text()
    assert old in text
    with pytest.raises(paths.PathError, match=why):
        paths.measure(text.replace(old, new), "case", 85.0)


def test_netlist_without_wiring_fails():
    text = "\n".join(line for line in BLOCK.read_text().splitlines() if not line.startswith("Rpex"))
    with pytest.raises(paths.PathError, match="holds no wiring resistance"):
        paths.measure(text, "case", 27.0)


@pytest.mark.parametrize("env, argv, why", [
    ({}, [], "SIGNOFF_NETLIST, SIGNOFF_TEMP not set"),
    ({"SIGNOFF_NETLIST": str(BLOCK)}, [], "SIGNOFF_TEMP not set"),
    ({"SIGNOFF_TEMP": "27"}, [], "SIGNOFF_NETLIST not set"),
    ({"SIGNOFF_NETLIST": "none.spice", "SIGNOFF_TEMP": "27"}, [], "none.spice does not exist"),
    ({"SIGNOFF_NETLIST": str(BLOCK), "SIGNOFF_TEMP": "hot"}, [], "SIGNOFF_TEMP is 'hot'"),
    ({"SIGNOFF_NETLIST": str(BLOCK), "SIGNOFF_TEMP": "nan"}, [], "SIGNOFF_TEMP is 'nan'"),
    ({"SIGNOFF_NETLIST": str(BLOCK), "SIGNOFF_TEMP": "inf"}, [], "SIGNOFF_TEMP is 'inf'"),
    ({"SIGNOFF_NETLIST": str(BLOCK), "SIGNOFF_TEMP": "-300"}, [], "SIGNOFF_TEMP is '-300'"),
    ({}, ["--netlist", str(BLOCK), "--temp", "85C"], "--temp is '85C'"),
    ({}, ["--netlist", str(BLOCK), "--temp", "27", "--limit", "rfin_ohm=0.3"], "rfin_ohm is not one of"),
    ({}, ["--netlist", str(BLOCK), "--temp", "27", "--limit", "rfin_cs_ohm=abc"], "'abc', not a resistance"),
    ({}, ["--netlist", str(BLOCK), "--temp", "27", "--limit", "rfin_cs_ohm=-0.3"], "'-0.3', not a resistance"),
    ({}, ["--netlist", str(BLOCK), "--temp", "27", "--limit", "rfin_cs_ohm=0"], "'0', not a resistance"),
    ({}, ["--netlist", str(BLOCK), "--temp", "27", "--limit", "rfin_cs_ohm=0.3", "--limit", "rfin_cs_ohm=0.4"],
     "gives rfin_cs_ohm twice"),
    ({}, ["--netlist", str(BLOCK), "--temp", "27", "--config", "none.toml"], "none.toml does not exist"),
])
def test_missing_or_garbled_settings_fail(capsys, env, argv, why):
    code, printed, _, err = run(capsys, *argv, env=env)
    assert code == 1
    assert not printed
    assert why in err


@pytest.mark.parametrize("old, new, why", [
    ("max = 0.6\n", 'max = "abc"\n', "not a resistance"),
    ("max = 0.6\n", "max = true\n", "not a resistance"),
    ("max = 0.6\n", "min = 0.6\n", "the row path_rfin_cs_ohm has no max"),
    ("max = 0.6\n", "max = 0.6 0.7\n", "cannot read"),
])
def test_garbled_rows_fail(tmp_path, capsys, old, new, why):
    config = tmp_path / "rows.toml"
    config.write_text(ROWS.read_text().replace(old, new))
    code, printed, _, err = run(capsys, "--netlist", str(BLOCK), "--temp", "27", "--config", str(config))
    assert code == 1
    assert not printed
    assert why in err


def test_garbled_netlist_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\xff\xfe\x00garbled")
    code, printed, _, err = run(capsys, "--netlist", str(garbled), "--temp", "27", "--limit", "rfin_cs_ohm=1")
    assert code == 1
    assert not printed
    assert "kiemat.paths:" in err
