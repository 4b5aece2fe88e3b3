"""Area search: objective, constraints, worst corners, bad inputs and a repeatable seed, on stand-in device data."""

from pathlib import Path

import pytest

from kiemat import area, spirals

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def point(ic):
    # an npn13G2 of Nx = 10 near 1 mA at 27 C, gm following Ic
    return {"ic": ic, "gm": ic / 0.0259 * 0.95, "gpi": ic / 0.0259 / 600, "cpi": 38e-15, "cmu": 20e-15,
            "rb": 12.0, "re": 3.0, "ib": ic / 600, "temp": 27.0}


def stand_in():
    currents = [value * 1e-3 for value in area.CURRENTS_MA]
    corner = {"q1": {str(nx): [point(ic) for ic in currents] for nx in area.EMITTERS},
              "q2": [point(ic) for ic in currents], "mim": [1.5e-15, 0.0], "rppd": [260.0, 0.0],
              "rbp": {str(nx): 2.2 * 10 / nx for nx in (*area.EMITTERS, 10)}}
    points = [{"nx": nx, "instances": instances, "ic_ma": ic_ma, "q1_ma": ic_ma, "idd_ma": ic_ma + 0.25}
              for nx in area.EMITTERS for instances in area.INSTANCES for ic_ma in (0.8, 1.8)]
    bias = {"typ_27": {"q1_vce": 0.4, "q2_vce": 1.1, "ccs_per_emitter": 8e-16, "point": points}}
    return {"typ_27": corner}, bias, {"c2": 3e-12, "r_b": 2e3, "r_cas": 12e3}


@pytest.fixture(scope="module")
def rows():
    return {row["cell"]: row for row in spirals.load(ROOT / spirals.TABLE)}


def first_cut(ic_ma=1.3):
    return area.Choice("spiral_w8u_s2u1_d170u_n4", "spiral_w6u_s2u1_d100u_n3", "spiral_w8u_s2u1_d190u_n5",
                       23.3, 14.6, 60.0, 13.8, 21.6, 4.0, 10, 1, ic_ma)


def test_objective_is_the_sum_of_three_cells(rows):
    grid, bias, fixed = stand_in()
    result = area.evaluate(first_cut(), rows, grid, bias, fixed)
    # 306.68^2 + 204.46^2 + 346.90^2 um2, the first cut's cells
    assert result["area_um2"] == pytest.approx(306.68 ** 2 + 204.46 ** 2 + 346.90 ** 2, rel=1e-6, abs=0)
    assert result["area_um2"] == pytest.approx(256196.1, rel=1e-5, abs=0)
    assert result["core_um2"] > result["area_um2"]


def test_supply_current_from_the_bias_points(rows):
    grid, bias, fixed = stand_in()
    for point in bias["typ_27"]["point"]:
        point["idd_ma"] = 1.1 * point["ic_ma"] + 0.25
    result = area.evaluate(first_cut(1.0), rows, grid, bias, fixed)
    assert result["corners"]["typ_27"]["idd_ma"] == pytest.approx(1.1 + 0.25, rel=1e-12, abs=0)


def test_bias_points_interpolate_and_end():
    entry = {"point": [{"nx": 10, "instances": 1, "ic_ma": 1.0, "q1_ma": 1.1, "idd_ma": 1.4},
                       {"nx": 10, "instances": 1, "ic_ma": 1.4, "q1_ma": 1.5, "idd_ma": 1.9},
                       {"nx": 8, "instances": 2, "ic_ma": 1.0, "q1_ma": 9.0, "idd_ma": 9.0}]}
    assert area.bias_at(entry, 10, 1, 1.2) == pytest.approx((1.3, 1.65), rel=1e-12, abs=0)
    # the points in the other order
    entry["point"].reverse()
    assert area.bias_at(entry, 10, 1, 1.2) == pytest.approx((1.3, 1.65), rel=1e-12, abs=0)
    for ic_ma in (0.99, 1.41):
        with pytest.raises(area.SearchError, match="no bias points"):
            area.bias_at(entry, 10, 1, ic_ma)
    with pytest.raises(area.SearchError, match="no bias points"):
        area.bias_at(entry, 8, 2, 1.0)


def corners(first, second, key):
    base = {"nf_db": 2.0, "s21_min_db": 14.0, "s11_max_db": -12.0, "s22_max_db": -5.0, "idd_ma": 1.5}
    return {"a": {**base, key: first}, "b": {**base, key: second}}


@pytest.mark.parametrize("key, low, high, worst", [
    ("nf_db", 2.1, 2.6, "high"), ("s21_min_db", 12.5, 13.5, "low"), ("s11_max_db", -14.0, -11.0, "high"),
    ("s22_max_db", -9.0, -4.0, "high"), ("idd_ma", 1.6, 1.9, "high")])
def test_worst_corner_in_both_orders(key, low, high, worst):
    wanted = high if worst == "high" else low
    for first, second in ((low, high), (high, low)):
        found = area.worst_of(corners(first, second, key))[key]
        assert found[0] == wanted
        assert found[1] == ("a" if first == wanted else "b")


def result(nf=2.0, s21=14.0, s11=-13.0, idd=1.5, core=300000.0):
    worst = {"nf_db": (nf, "a"), "s21_min_db": (s21, "a"), "s11_max_db": (s11, "a"), "s22_max_db": (-5.0, "a"),
             "idd_ma": (idd, "a")}
    return {"worst": worst, "core_um2": core}


@pytest.mark.parametrize("index, inside, past", [
    (0, dict(nf=2.69), dict(nf=2.71)),
    (1, dict(s21=13.01), dict(s21=12.99)),
    (2, dict(s11=-12.01), dict(s11=-11.99)),
    (3, dict(idd=1.99), dict(idd=2.01)),
    (4, dict(core=349000.0), dict(core=351000.0)),
])
def test_each_target_just_inside_and_just_past(index, inside, past):
    assert area.violations(result(**inside))[index] < 0
    assert area.violations(result(**past))[index] > 0
    assert all(value < 0 for value in area.violations(result(**inside)))


def test_interpolation_and_its_grid():
    points = [point(1e-3), point(2e-3)]
    middle = area.interpolate(points, 2 ** 0.5 * 1e-3)
    assert middle["gm"] == pytest.approx((point(1e-3)["gm"] + point(2e-3)["gm"]) / 2, rel=1e-12, abs=0)
    for outside in (0.99e-3, 2.01e-3):
        with pytest.raises(area.SearchError, match="outside the device grid"):
            area.interpolate(points, outside)


@pytest.mark.parametrize("case, message", [("bias_garbled.toml", "idd_ma"), ("bias_missing.toml", "q2_vce"),
                                           ("bias_empty.toml", "no \\[corner"), ("bias_no_points.toml", "no \\[\\[corner"),
                                           ("none.toml", "No such file")])
def test_bad_bias_fails(case, message):
    with pytest.raises(area.SearchError, match=message):
        area.read_bias(CASES / case)


def test_missing_spiral_table_fails(tmp_path):
    with pytest.raises(spirals.LibraryError):
        spirals.load(tmp_path / "spirals.csv")
    with pytest.raises(spirals.LibraryError):
        spirals.load(CASES / "spirals_garbled.csv")


def test_same_seed_same_best(rows):
    grid, bias, fixed = stand_in()
    runs = [area.search(rows, grid, bias, fixed, trials=25, seed=7) for _ in range(2)]
    first, second = ([trial.params for trial in study.trials] for study in runs)
    assert first == second
    assert [trial.value for trial in runs[0].trials] == [trial.value for trial in runs[1].trials]


def test_schematic_of_a_trial(rows, tmp_path):
    text = area.schematic(first_cut(area.FIRST_CUT_IC_MA), rows)
    assert "XQ1 mid base1 e1 VSS npn13G2 Nx=10\n" in text and "XQ1B" not in text
    assert "XRREF VCC ref VSS rppd w=1u l=14.10u" in text
    assert "XLP base1 vb1 VSS inductor2 w=8u s=2.1u d=170.078u nr_r=4" in text
    assert "XCS base1 RFIN cap_cmim w=23.30u l=23.30u" in text
    # two instances of Nx = 8 at twice the current: R_ref 14.1 x 1.6 / 2
    doubled = area.schematic(area.Choice(*list(first_cut(2 * area.FIRST_CUT_IC_MA).__dict__.values())[:9], 8, 2,
                                         2 * area.FIRST_CUT_IC_MA), rows)
    assert "XQ1B mid base1 e1 VSS npn13G2 Nx=8" in doubled and "l=11.28u" in doubled
    base = tmp_path / "lna.spice"
    base.write_text("* no Q1 here\n.subckt lna RFIN RFOUT VCC VSS\n.ends\n")
    with pytest.raises(area.SearchError, match="no single line"):
        area.schematic(first_cut(), rows, base)


def test_confirmation_misses(rows, tmp_path):
    grid, bias, fixed = stand_in()
    choice = first_cut()
    result = area.evaluate(choice, rows, grid, bias, fixed)
    engine = result["corners"]["typ_27"]

    def simulate(job):
        # ngspice 0.2 dB over on NF and 5 dB deeper in S11, where the match is deep
        label, text, folder = job
        assert "XQ1 mid base1 e1 VSS npn13G2 Nx=10" in text
        return label, {"typ_27": {**engine, "nf_db": engine["nf_db"] + 0.2, "s11_max_db": -30.0}}

    deep = dict(result, corners={"typ_27": {**engine, "s11_max_db": -25.0}})
    deep["worst"] = area.worst_of(deep["corners"])
    table = area.confirm_trials([("one", choice, deep)], rows, folder=tmp_path / "confirm", simulate=simulate)
    misses = table[0]["misses"]
    assert misses["nf_db"] == pytest.approx(0.2, abs=1e-9) and misses["worst_nf_db"] == pytest.approx(0.2, abs=1e-9)
    assert misses["s11_max_db"] == pytest.approx(5.0, abs=1e-9)
    # both readings under -20 dB: no shallow miss
    assert misses["s11_shallow_db"] == 0.0
