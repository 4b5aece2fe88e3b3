"""The ngspice batch runner: corners, the assembled deck, figure lines and failed runs."""

import dataclasses
import tomllib

import pytest

from kiemat import ngspice

CASES = ngspice.ROOT / "tests" / "cases"
NETLIST = CASES / "stand_in_twoport.spice"
ROWS = {row["name"]: row for row in tomllib.loads(ngspice.LIMITS.read_text())["spec"]}
TYPICAL = ngspice.corners()["typ_0"]


@pytest.fixture(autouse=True)
def run_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "runs")


def run(deck, corner=TYPICAL, params=None, wanted=(), folder=None):
    return ngspice.run(CASES / deck, NETLIST, (), corner, params, wanted, folder)


# corners

@pytest.mark.parametrize("process, passive", [("tt", "typ"), ("ss", "wcs"), ("ff", "bcs")])
def test_process_sets_every_library(process, passive):
    text = "\n".join(ngspice.Corner("x", process, 27, 1.5).libraries())
    for section in (f"cornerMOSlv.lib mos_{process}", f"cornerHBT.lib hbt_{passive}",
                    f"cornerRES.lib res_{passive}", f"cornerCAP.lib cap_{passive}"):
        assert section in text


def test_crossed_corner():
    text = "\n".join(ngspice.Corner("x", "ss", 0, 1.35, hbt="wcs", res="bcs", cap="bcs").libraries())
    assert "hbt_wcs" in text and "res_bcs" in text and "cap_bcs" in text and "mos_ss" in text


def test_unknown_process_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.Corner("x", "sf", 27, 1.5).libraries()


def test_corners_of_limits_file():
    corners = ngspice.corners()
    assert sorted(corners) == sorted(["typ_0", "typ_85", "slow_0", "slow_85", "fast_0", "fast_85"])
    slow = corners["slow_85"]
    assert (slow.process, slow.temp, slow.vdd, slow.hbt, slow.res, slow.cap) == ("ss", 85, 1.5, "wcs", "wcs", "wcs")
    assert "hbt_bcs" in "\n".join(corners["fast_0"].libraries())


# figure lines

def test_figures_of_a_log():
    text = "\n".join([
        "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000",
        "idd_ma = 1.3038555209e+00",
        "s21_db              =  1.324747e+01",
        "sopt = 2.5e-01,0.000000e+00",
        "Stack = 0 bytes.",
        "\tvdd#branch                    -1.303855521e-03",
    ])
    assert ngspice.figures(text) == {"idd_ma": [1.3038555209], "s21_db": [13.24747], "sopt": [0.25]}


@pytest.mark.parametrize("line", [
    "nf_db = nan", "nf_db = -nan", "s21_min_db = ", "k_min = inf", "s21_db = failed", "mu_min = 1.0e+00,2.0e-01",
])
def test_garbled_line_raises(line):
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        ngspice.figures(f"{line}\n")


@pytest.mark.parametrize("row, printed, value", [
    ("nf_db", "2.990000000e+00", 2.99), ("nf_db", "3.010000000e+00", 3.01),
    ("nf_stretch_db", "1.990000000e+00", 1.99), ("nf_stretch_db", "2.010000000e+00", 2.01),
    ("s21_min_db", "1.201000000e+01", 12.01), ("s21_min_db", "1.199000000e+01", 11.99),
    ("s11_max_db", "-1.001000000e+01", -10.01), ("s11_max_db", "-9.990000000e+00", -9.99),
    ("s22_max_db", "-1.001000000e+01", -10.01), ("s22_max_db", "-9.990000000e+00", -9.99),
    ("idd_ma", "1.999000000e+00", 1.999), ("idd_ma", "2.001000000e+00", 2.001),
    ("vce_max_v", "1.399000000e+00", 1.399), ("vce_max_v", "1.401000000e+00", 1.401),
])
def test_printed_figure_of_each_row(row, printed, value):
    name = ROWS[row]["figure"].split(".")[1]
    assert ngspice.figures(f"{name} = {printed}") == {name: [value]}


# runs

def test_vdd_and_parameters_reach_the_deck():
    corner = dataclasses.replace(TYPICAL, vdd=1.65)
    result = run("bench_params.sp", corner, {"level": 2.5}, ("supply_v", "level_v"))
    assert result.figures["supply_v"] == pytest.approx(1.65)
    assert result.figures["level_v"] == pytest.approx(2.5)


def test_assembled_deck():
    result = run("bench_params.sp", wanted=("supply_v",))
    lines = (result.folder / "run.sp").read_text().split("\n")
    assert lines[0] == "runner case: supply and one parameter read back"
    assert any(line.endswith("cornerHBT.lib hbt_typ") for line in lines)
    assert ".temp 0" in lines
    body = lines.index(".param level=1")
    assert lines.index(f'.include "{NETLIST}"') < body
    assert body < len(lines) - 1 - lines[::-1].index(".param vdd=1.5")
    assert lines[-2] == ".end"


def test_every_run_has_a_fresh_folder():
    first = run("bench_params.sp", wanted=("supply_v",))
    second = run("bench_params.sp", wanted=("supply_v",))
    assert first.folder != second.folder
    init = (first.folder / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "osdi" in init


def test_used_folder_raises(tmp_path):
    (tmp_path / "old.log").write_text("")
    with pytest.raises(ngspice.SimulationError, match="not empty"):
        run("bench_params.sp", folder=tmp_path)


def test_missing_figure_raises():
    with pytest.raises(ngspice.SimulationError, match="nf_db"):
        run("bench_params.sp", wanted=("nf_db",))


@pytest.mark.parametrize("deck", ["bench_garbled_nan.sp", "bench_garbled_empty.sp"])
def test_garbled_run_raises(deck):
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        run(deck)


@pytest.mark.parametrize("deck, message", [
    ("bench_error.sp", "ngspice"),
    ("bench_bad_include.sp", "ngspice"),
    ("bench_own_temp.sp", "not 0 C"),
    ("bench_no_analysis.sp", "no analysis"),
    ("bench_own_lib.sp", "libraries"),
    ("bench_no_title.sp", "title"),
])
def test_failed_run_raises(deck, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        run(deck, wanted=("idd_ma",))
