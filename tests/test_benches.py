"""The op, sp and noise benches on stand-in blocks with known answers, and on the schematic."""

import dataclasses
import math
import tomllib

import numpy as np
import pytest

from kiemat import ngspice

ROOT = ngspice.ROOT
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "lna.spice"
SPIRAL_MODEL = ROOT / "models" / "inductor2.lib"
STAND_IN_SPIRAL = CASES / "stand_in_inductor2.lib"

CORNERS = ngspice.corners()
ROWS = {row["name"]: row for row in tomllib.loads(ngspice.LIMITS.read_text())["spec"]}
WANTED = {
    "op": ("idd_ma", "vce_max_v", "mos_vmax_v"),
    "sp": ("s21_min_db", "s11_max_db", "s22_max_db", "s21_db", "k_min", "mu_min"),
    "noise": ("nf_db",),
}

T0 = 290.0
Z0 = 50.0
BAND = np.linspace(2.40e9, 2.48e9, 17)
SWEEP = 1e8 * 10 ** (np.arange(235) / 90)


@pytest.fixture(autouse=True)
def run_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "runs")


def corner(name="typ_0", **changes):
    return dataclasses.replace(CORNERS[name], **changes)


def bench(name, netlist, at=None, includes=(), **params):
    deck = ROOT / "benches" / f"{name}.sp"
    return ngspice.run(deck, netlist, includes, at or corner(), params, WANTED[name]).figures


def spiral_model():
    if not SPIRAL_MODEL.exists():
        pytest.fail(f"the spiral model is missing: {SPIRAL_MODEL}")
    return SPIRAL_MODEL


def kelvin(celsius):
    return celsius + 273.15


def to_290k(nf_db, celsius):
    """ngspice's .sp donoise refers its NF to a source at the circuit temperature; this refers it to 290 K."""
    excess = 10 ** (nf_db / 10) - 1
    return 10 * math.log10(1 + excess * kelvin(celsius) / T0)


# stand_in_twoport.spice in closed form

TWOPORT = dict(rin=50.0, rout=50.0, gm=0.1, rf=1e9, cf=0.0, lf=1.0, cin=0.0, lin=1.0, cout=0.0, lout=1.0)


def twoport_s(freq, **changes):
    part = TWOPORT | changes
    s = 2j * np.pi * freq
    feedback = 1 / part["rf"] + s * part["cf"] + 1 / (s * part["lf"])
    y11 = 1 / part["rin"] + s * part["cin"] + 1 / (s * part["lin"]) + feedback
    y22 = 1 / part["rout"] + s * part["cout"] + 1 / (s * part["lout"]) + feedback
    y = np.array([[y11, -feedback], [-part["gm"] - feedback, y22]]).transpose(2, 0, 1)
    unit = np.eye(2)
    return (unit - Z0 * y) @ np.linalg.inv(unit + Z0 * y)


def twoport_figures(**changes):
    band = twoport_s(BAND, **changes)
    s21 = 20 * np.log10(abs(band[:, 1, 0]))
    s11 = 20 * np.log10(abs(band[:, 0, 0]))
    s22 = 20 * np.log10(abs(band[:, 1, 1]))

    s = twoport_s(SWEEP, **changes)
    s11w, s12w, s21w, s22w = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11w * s22w - s12w * s21w
    k = (1 - abs(s11w) ** 2 - abs(s22w) ** 2 + abs(delta) ** 2) / (2 * abs(s12w * s21w))
    mu = (1 - abs(s11w) ** 2) / (abs(s22w - delta * np.conj(s11w)) + abs(s12w * s21w))
    return dict(s21=s21, s11=s11, s22=s22, k=k, mu=mu)


def twoport_params(**changes):
    return {f"twoport_{name}": value for name, value in changes.items()}


# noise bench

def test_noiseless_block_reads_zero_db():
    for celsius in (0, 85):
        figures = bench("noise", CASES / "stand_in_noiseless.spice", corner("typ_0", temp=celsius))
        assert abs(figures["nf_db"]) < 0.01, celsius


@pytest.mark.parametrize("celsius, hand", [(16.85, 3.0103), (0, 2.8823), (85, 3.4928)])
def test_noisy_50_ohm_input(celsius, hand):
    # The 50 ohm shunt sits at the circuit temperature while the source is referred to 290 K,
    # so F = 1 + T/290: 10 log10(1 + 273.15/290) = 2.8823 dB at 0 C, 10 log10(1 + 358.15/290) = 3.4928 dB at 85 C.
    figures = bench("noise", CASES / "stand_in_twoport.spice", corner("typ_0", temp=celsius))
    assert figures["nf_db"] == pytest.approx(hand, abs=0.001)


def test_donoise_refers_to_circuit_temperature():
    # This is why the schematic comparison below converts ngspice's NF to a 290 K source.
    deck = CASES / "bench_donoise.sp"
    run = ngspice.run(deck, CASES / "stand_in_twoport.spice", (), corner("typ_0"), {}, ("sp_nf_db",))
    assert run.figures["sp_nf_db"] == pytest.approx(3.0103, abs=0.001)
    assert to_290k(run.figures["sp_nf_db"], 0) == pytest.approx(10 * math.log10(1 + kelvin(0) / T0), abs=0.001)


@pytest.mark.parametrize("target", [2.99, 3.01, 1.99, 2.01])
def test_noise_figure_near_limits(target):
    # F = 1 + (T/290)(50/rin) for a noisy shunt rin behind the 50 ohm source
    rin = kelvin(0) / T0 * Z0 / (10 ** (target / 10) - 1)
    figures = bench("noise", CASES / "stand_in_twoport.spice", **twoport_params(rin=rin))
    assert figures["nf_db"] == pytest.approx(target, abs=0.001)


def schematic_noise(includes, name):
    at = corner(name)
    noise = bench("noise", SCHEMATIC, at, includes)["nf_db"]
    deck = CASES / "bench_donoise.sp"
    donoise = ngspice.run(deck, SCHEMATIC, includes, at, {}, ("sp_nf_db",)).figures["sp_nf_db"]
    return noise, to_290k(donoise, at.temp)


@pytest.mark.parametrize("name", ["typ_0", "typ_85"])
def test_schematic_noise_against_donoise_stand_in_spiral(name):
    noise, donoise = schematic_noise([STAND_IN_SPIRAL], name)
    assert noise == pytest.approx(donoise, abs=0.1)


@pytest.mark.parametrize("name", ["typ_0", "typ_85"])
def test_schematic_noise_against_donoise(name):
    noise, donoise = schematic_noise([spiral_model()], name)
    assert noise == pytest.approx(donoise, abs=0.1)


# sp bench

def check_twoport(figures, expected):
    assert figures["s21_min_db"] == pytest.approx(expected["s21"].min(), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(expected["s11"].max(), abs=1e-4)
    assert figures["s22_max_db"] == pytest.approx(expected["s22"].max(), abs=1e-4)
    assert figures["s21_db"] == pytest.approx(expected["s21"][8], abs=1e-4)
    assert figures["k_min"] == pytest.approx(expected["k"].min(), rel=1e-4)
    assert figures["mu_min"] == pytest.approx(expected["mu"].min(), rel=1e-4)


@pytest.mark.parametrize("changes, s21_least, s22_greatest", [
    (dict(lout=3e-9), 0, 0),
    (dict(cout=0.5e-12), -1, -1),
])
def test_output_sweeps_both_ways(changes, s21_least, s22_greatest):
    expected = twoport_figures(**changes)
    assert np.argmin(expected["s21"]) == s21_least % 17
    assert np.argmax(expected["s22"]) == s22_greatest % 17
    check_twoport(bench("sp", CASES / "stand_in_twoport.spice", **twoport_params(**changes)), expected)


@pytest.mark.parametrize("changes, s11_greatest", [
    (dict(lin=3e-9), 0),
    (dict(cin=0.5e-12), -1),
])
def test_input_sweeps_both_ways(changes, s11_greatest):
    expected = twoport_figures(**changes)
    assert np.argmax(expected["s11"]) == s11_greatest % 17
    check_twoport(bench("sp", CASES / "stand_in_twoport.spice", **twoport_params(**changes)), expected)


@pytest.mark.parametrize("changes, k_least", [
    (dict(lf=30e-9, gm=0.02), 0),
    (dict(cf=20e-15), -1),
])
def test_stability_factor_both_ways(changes, k_least):
    expected = twoport_figures(**changes)
    assert np.argmin(expected["k"]) == k_least % len(SWEEP)
    check_twoport(bench("sp", CASES / "stand_in_twoport.spice", **twoport_params(**changes)), expected)


@pytest.mark.parametrize("changes, mu_least", [
    (dict(lf=30e-9, gm=0.02), 0),
    (dict(cf=20e-15), -1),
])
def test_mu_both_ways(changes, mu_least):
    expected = twoport_figures(**changes)
    assert np.argmin(expected["mu"]) == mu_least % len(SWEEP)
    check_twoport(bench("sp", CASES / "stand_in_twoport.spice", **twoport_params(**changes)), expected)


@pytest.mark.parametrize("gm, mu", [(0.16420, 1.005), (0.16549, 0.995)])
def test_mu_near_limit(gm, mu):
    # with 20 fF of feedback, mu reaches 1.005 and 0.995 at 39.8 GHz for these transconductances
    expected = twoport_figures(cf=20e-15, gm=gm)["mu"]
    assert expected.min() == pytest.approx(mu, abs=1e-4)
    figures = bench("sp", CASES / "stand_in_twoport.spice", **twoport_params(cf=20e-15, gm=gm))
    assert figures["mu_min"] == pytest.approx(expected.min(), rel=1e-4)


def reflection_resistance(db):
    gamma = 10 ** (db / 20)
    return Z0 * (1 + gamma) / (1 - gamma)


@pytest.mark.parametrize("target", [12.01, 11.99])
def test_s21_near_limit(target):
    # matched in and out, |S21| = 25 gm
    figures = bench("sp", CASES / "stand_in_twoport.spice", **twoport_params(gm=10 ** (target / 20) / 25))
    assert figures["s21_min_db"] == pytest.approx(target, abs=1e-4)


@pytest.mark.parametrize("target", [-10.01, -9.99])
def test_s11_near_limit(target):
    figures = bench("sp", CASES / "stand_in_twoport.spice", **twoport_params(rin=reflection_resistance(target)))
    assert figures["s11_max_db"] == pytest.approx(target, abs=1e-4)


@pytest.mark.parametrize("target", [-10.01, -9.99])
def test_s22_near_limit(target):
    figures = bench("sp", CASES / "stand_in_twoport.spice", **twoport_params(rout=reflection_resistance(target)))
    assert figures["s22_max_db"] == pytest.approx(target, abs=1e-4)


# op bench

BIAS = dict(mid=0.45, e1=0.01, out=1.45, vcas=1.2, m2d=0.42, ref=0.82, m1d=0.52)


def bias_params(**changes):
    return {f"bias_{name}": value for name, value in changes.items()}


@pytest.mark.parametrize("changes, largest", [
    (dict(mid=1.2), "Q1"),
    (dict(), "Q2"),
    (dict(ref=1.3), "Q3"),
    (dict(vcas=1.45, m2d=0.1), "Q5"),
])
def test_vce_max_picks_each_device(changes, largest):
    v = BIAS | changes
    vce = {"Q1": v["mid"] - v["e1"], "Q2": v["out"] - v["mid"], "Q3": v["ref"], "Q5": v["vcas"] - v["m2d"]}
    assert max(vce, key=vce.get) == largest
    figures = bench("op", CASES / "stand_in_bias.spice", **bias_params(**changes))
    assert figures["vce_max_v"] == pytest.approx(vce[largest], abs=1e-6)


@pytest.mark.parametrize("changes, expected", [
    (dict(m1d=0.9, m2d=0.4), 0.9),
    (dict(m1d=0.5, m2d=1.1), 1.1),
    (dict(m1d=0.5, m2d=-0.7), 0.7),
])
def test_mos_vmax_picks_each_device(changes, expected):
    figures = bench("op", CASES / "stand_in_bias.spice", **bias_params(**changes))
    assert figures["mos_vmax_v"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("target", [1.999, 2.001])
def test_supply_current_near_limit(target):
    vdd = CORNERS["typ_0"].vdd
    figures = bench("op", CASES / "stand_in_bias.spice", bias_load=vdd / (target * 1e-3))
    assert figures["idd_ma"] == pytest.approx(target, abs=1e-6)


@pytest.mark.parametrize("target", [1.399, 1.401])
def test_vce_near_limit(target):
    at = corner("typ_0", vdd=ROWS["vce_max_v"]["at"]["vdd"])
    figures = bench("op", CASES / "stand_in_bias.spice", at, **bias_params(out=BIAS["mid"] + target))
    assert figures["vce_max_v"] == pytest.approx(target, abs=1e-6)


# the schematic

# Read from runs of the committed netlist at typ_0. The first set is rounded in the design
# document, Schematic figures. These move with the design and the spiral model, so a change to
# either needs new values here.
ON_SCHEMATIC = {
    "op": dict(idd_ma=1.600, vce_max_v=1.121, mos_vmax_v=0.518),
    "sp": dict(s21_min_db=16.744, s11_max_db=-10.030, s22_max_db=-9.267, s21_db=16.809, k_min=1.074, mu_min=1.000),
    "noise": dict(nf_db=1.698),
}
ON_STAND_IN_SPIRAL = {
    "op": dict(idd_ma=1.627, vce_max_v=1.114, mos_vmax_v=0.518),
    "sp": dict(s21_min_db=15.350, s11_max_db=-12.427, s22_max_db=-8.075, s21_db=15.553, k_min=-0.135, mu_min=0.725),
    "noise": dict(nf_db=1.881),
}


def figures_of(figures, expected):
    return {name: figures.get(name) for name in expected}


@pytest.mark.parametrize("name", ["op", "sp", "noise"])
def test_benches_run_on_schematic_stand_in_spiral(name):
    expected = ON_STAND_IN_SPIRAL[name]
    figures = bench(name, SCHEMATIC, includes=[STAND_IN_SPIRAL])
    assert figures_of(figures, expected) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("name", ["op", "sp", "noise"])
def test_benches_run_on_schematic(name):
    expected = ON_SCHEMATIC[name]
    figures = bench(name, SCHEMATIC, includes=[spiral_model()])
    assert figures_of(figures, expected) == pytest.approx(expected, abs=0.01)
