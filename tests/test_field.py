import json
import math
import os
import subprocess
from pathlib import Path

import pytest

from kiemat import field
from kiemat.spiral import MU0, RS_TM2, THICK_TM2, Spiral

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIELD_PYTHON = Path(os.environ.get("VENVS", Path.home() / ".cache" / "kiemat")) / "field" / "bin" / "python"


def ruehli_bar(length, width, thickness):
    # partial self inductance of a bar, all in um
    gmd = 0.2235 * (width + thickness)
    return MU0 * length * 1e-6 / (2 * math.pi) * (math.log(2 * length / gmd) - 1 + gmd / length)


def square(left, bottom, side):
    return {"hull": [[left, bottom], [left + side, bottom], [left + side, bottom + side], [left, bottom + side]],
            "holes": []}


def shapes_file(tmp_path, **changes):
    data = json.loads((CASES / "field_two_turns.json").read_text())
    data.update(changes)
    path = tmp_path / "shapes.json"
    path.write_text(json.dumps(data))
    return path


# shapes

def test_case_reads():
    shapes = field.read_shapes(CASES / "field_two_turns.json")
    assert len(shapes["TopVia2"]) == 36
    assert [count for _, count in field.landings(shapes["TopVia2"])] == [9, 9, 9, 9]
    assert field.pin_metal(shapes) == "TopMetal1"


@pytest.mark.parametrize("changes, why", [
    ({"TopMetal2": "none"}, "no TopMetal2 list"),
    ({"IND.pin": []}, "0 pins"),
    ({"TopMetal1": [{"hull": [[0, 0], [1, 0]]}]}, "three points"),
    ({"TopMetal1": [{"hull": [[0, 0], [1, "x"], [1, 1]]}]}, "not a point"),
    ({"TopMetal1": [{"hull": [[0, 0], [1, float("nan")], [1, 1]]}]}, "not a point"),
    ({"TopMetal1": [{"points": []}]}, "no hull"),
    ({"spiral": None}, "no spiral parameters"),
])
def test_garbled_shapes_fail(tmp_path, changes, why):
    with pytest.raises(field.FieldError, match=why):
        field.read_shapes(shapes_file(tmp_path, **changes))


def test_missing_or_unreadable_shapes_fail(tmp_path):
    with pytest.raises(field.FieldError, match="no shapes"):
        field.read_shapes(tmp_path / "none.json")
    (tmp_path / "broken.json").write_text("{\"TopMetal1\": [")
    with pytest.raises(field.FieldError, match="broken.json"):
        field.read_shapes(tmp_path / "broken.json")


def test_landings_group_the_cuts():
    # two landings of 2 x 2 and 3 x 1 cuts 1.96 um apart, 20 um between them
    cuts = [square(x, y, 0.9) for x in (0, 1.96) for y in (0, 1.96)]
    cuts += [square(20 + x, 0, 0.9) for x in (0, 1.96, 3.92)]
    found = field.landings(cuts[::-1])
    assert [count for _, count in found] == [4, 3]
    assert found[0][0] == pytest.approx((0, 0, 2.86, 2.86))
    assert found[1][0] == pytest.approx((20, 0, 24.82, 0.9))


def test_cuts_just_past_the_landing_gap_are_two_landings():
    near = field.landings([square(0, 0, 0.9), square(0.9 + field.LANDING_GAP_UM - 0.01, 0, 0.9)])
    far = field.landings([square(0, 0, 0.9), square(0.9 + field.LANDING_GAP_UM + 0.01, 0, 0.9)])
    assert [count for _, count in near] == [2]
    assert [count for _, count in far] == [1, 1]


# problem

def test_landing_block_has_the_cuts_resistance():
    shapes = field.read_shapes(CASES / "field_two_turns.json")
    grid = field.Grid(1.0, 0.5)
    geometry, problem, _ = field.problem(shapes, grid, [0.0])
    values = problem["sweep_solver"]["f0"]["param"]["material_val"]
    shape = geometry["data_voxelize"]["geometry_shape"]
    vias = [name for name in shape if name.startswith("via")]
    assert len(vias) == 4
    for name in vias:
        (left, bottom), _, (right, top), _ = shape[name][0]["shape_data"]["coord_shell"]
        ohm = values[name]["rho_re"] * grid.height("TopVia2") / ((right - left) * (top - bottom))
        assert ohm == pytest.approx(1.1 / 9, rel=1e-9, abs=0)


def test_metal_sheet_resistance_is_kept_whatever_the_layer_height():
    shapes = field.read_shapes(CASES / "field_two_turns.json")
    for layer in (1.0, 0.5, 0.25):
        grid = field.Grid(1.0, layer)
        _, problem, _ = field.problem(shapes, grid, [0.0])
        values = problem["sweep_solver"]["f0"]["param"]["material_val"]
        assert values["tm2"]["rho_re"] / grid.height("TopMetal2") == pytest.approx(RS_TM2, rel=1e-12, abs=0)


def test_frequencies_are_swept_in_order_whatever_order_given():
    shapes = field.read_shapes(CASES / "field_two_turns.json")
    for order in ([5e9, 0.0, 1e9], [0.0, 1e9, 5e9]):
        _, problem, _ = field.problem(shapes, field.Grid(1.0, 0.5), order)
        sweep = problem["sweep_solver"]
        assert [sweep[name]["param"]["freq"] for name in sweep] == [0.0, 1e9, 5e9]
        assert [sweep[name]["init"] for name in sweep] == [None, "f0", "f1"]


@pytest.mark.parametrize("frequencies", [[], [-1.0], [float("nan")]])
def test_bad_frequencies_fail(frequencies):
    shapes = field.read_shapes(CASES / "field_two_turns.json")
    with pytest.raises(field.FieldError, match="frequencies"):
        field.problem(shapes, field.Grid(1.0, 0.5), frequencies)


def test_voxel_count_is_bounded():
    shapes = field.read_shapes(CASES / "field_two_turns.json")
    _, _, voxels = field.problem(shapes, field.Grid(1.0, 0.5), [0.0])
    assert voxels < field.MOST_VOXELS
    with pytest.raises(field.FieldError, match="take larger voxels"):
        field.problem(shapes, field.Grid(0.05, 0.25), [0.0])


@pytest.mark.parametrize("voxel, layer", [(0, 0.5), (1, -1), (1, 4.0), (float("nan"), 0.5)])
def test_bad_grid_fails(voxel, layer):
    with pytest.raises(field.FieldError):
        field.Grid(voxel, layer)


# solution

def sweep(frequency, voltage, ok=True):
    return {"freq": frequency, "solution_ok": ok, "solver_ok": True, "condition_ok": True,
            "source_values": {"src": {"V": voltage, "I": 1.0 + 0j}, "sink": {"V": 0j, "I": -1.0 + 0j}}}


def test_impedances_in_frequency_order():
    solution = {"status": True, "data_sweep": {"f1": sweep(2e9, 2 + 20j), "f0": sweep(0.0, 1 + 0j)}}
    assert field.impedances(solution) == [(0.0, 1 + 0j), (2e9, 2 + 20j)]


@pytest.mark.parametrize("solution, why", [
    ({"status": False, "data_sweep": {"f0": sweep(0.0, 1 + 0j)}}, "failed solve"),
    ({"status": True, "data_sweep": {"f0": sweep(0.0, 1 + 0j, ok=False)}}, "solution_ok"),
    ({"status": True, "data_sweep": {}}, "no sweep"),
    ({"status": True}, "no sweep"),
    ({"status": True, "data_sweep": {"f0": {**sweep(0.0, 1 + 0j), "source_values": {}}}}, "no terminal"),
    ({"status": True, "data_sweep": {"f0": sweep(0.0, complex("nan"))}}, "not finite"),
])
def test_bad_solutions_fail(solution, why):
    with pytest.raises(field.FieldError, match=why):
        field.impedances(solution)


# study table

def test_table_round_trip(tmp_path):
    rows = [{"spiral": "Le", "w": 6.0, "s": 2.1, "d": 100.0, "nr_r": 3, "voxel_um": 1.0, "layer_um": 0.5,
             "voxels": 100, "freq": 0.0, "r": 3.38, "l": 0.0}]
    field.write_table(rows, tmp_path / "table.csv", "test")
    assert (tmp_path / "table.csv").read_text().startswith("# generated by test")
    assert field.read_table(tmp_path / "table.csv")[0]["r"] == 3.38


@pytest.mark.parametrize("text, why", [
    ("spiral,w\nLe,6\n", "header"),
    (",".join(field.COLUMNS) + "\nLe,6,2.1,100,3,1,0.5,100,0,x,0\n", "not a number"),
    (",".join(field.COLUMNS) + "\nLe,6,2.1,100,3,1,0.5,100,0\n", "cells"),
    (",".join(field.COLUMNS) + "\n", "no rows"),
])
def test_garbled_table_fails(tmp_path, text, why):
    (tmp_path / "table.csv").write_text(text)
    with pytest.raises(field.FieldError, match=why):
        field.read_table(tmp_path / "table.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(field.FieldError, match="no study table"):
        field.read_table(tmp_path / "none.csv")


# one small solve against the hand formulas

@pytest.fixture(scope="module")
def bar():
    if not FIELD_PYTHON.is_file():
        pytest.fail(f"no field-solver venv at {FIELD_PYTHON}: run make setup")
    script = ("import json, sys; from kiemat import field; "
              "shapes = field.bar_shapes(100.0, 8.0, 1.0); "
              "found, count = field.solve(shapes, field.Grid(1.0, 0.5), [0.0, 1e8]); "
              "print(json.dumps({'count': count, 'z': [[f, z.real, z.imag] for f, z in found]}))")
    run = subprocess.run([str(FIELD_PYTHON), "-c", script], capture_output=True, text=True, cwd=ROOT,
                         env=dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1"), timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    return json.loads(run.stdout.strip().splitlines()[-1])


def test_bar_voxel_count(bar):
    # 102 x 8 voxels a layer, 6 layers of TopMetal2
    assert bar["count"] == 102 * 8 * 6


def test_bar_dc_resistance_by_hand(bar):
    # 101 um between the pins' voxel centres, 8 um of 11 mohm/sq: 0.1389 ohm
    assert bar["z"][0][1] == pytest.approx(0.011 * 101 / 8, rel=1e-3, abs=0)


def test_bar_inductance_against_ruehli(bar):
    # 0.1 GHz, where the current still fills the bar: 69.4 pH
    frequency, _, reactance = bar["z"][1]
    assert reactance / (2 * math.pi * frequency) == pytest.approx(ruehli_bar(101, 8, THICK_TM2 * 1e6), rel=0.01, abs=0)


# the model against the committed field study

STUDY = ROOT / "doc" / "spiral_field.csv"
RF_VOXEL = 1.0
DC_VOXEL = 0.5


def study_rows():
    try:
        rows = field.read_table(STUDY)
    except field.FieldError:
        return [pytest.param(None, id="no-study")]
    return [pytest.param(row, id=f"{row['spiral']}-{row['voxel_um']:g}um-{row['freq'] / 1e9:g}GHz") for row in rows]


@pytest.mark.parametrize("row", study_rows())
def test_model_against_field_study(row):
    assert row is not None, f"no readable study table at {STUDY}"
    entry = field.comparison([row])[0]
    if row["freq"] == 0:
        # the solver's DC resistance on the finer grid against the hand sum of squares and cuts
        if row["voxel_um"] == DC_VOXEL:
            assert abs(entry["r_error"]) <= 0.03
        return
    if row["voxel_um"] != RF_VOXEL:
        return
    assert abs(entry["l_error"]) <= 0.05
    assert abs(entry["r_error"]) <= 0.10


# the crowding fit

def model_rows(crowding, rolloff, spirals=(("A", 6.0, 2.1, 100.0, 3), ("B", 8.0, 2.1, 170.0, 4))):
    rows = []
    for name, w, s, d, turns in spirals:
        spiral = Spiral(w, s, d, turns, crowding, rolloff)
        for frequency in (0.0, 1e9, 2.44e9, 5e9):
            rows.append({"spiral": name, "w": w, "s": s, "d": d, "nr_r": turns, "voxel_um": 1.0, "layer_um": 0.5,
                         "voxels": 1.0, "freq": frequency, "r": spiral.resistance(frequency), "l": 1e-9})
    return rows


@pytest.mark.parametrize("crowding, rolloff", [(0.02, 0.3), (0.05, 0.1)])
def test_fit_recovers_the_coefficients(crowding, rolloff):
    assert field.fit_crowding(model_rows(crowding, rolloff)) == pytest.approx((crowding, rolloff), rel=1e-4, abs=0)


def test_held_out_spiral_is_not_fitted():
    rows = model_rows(0.02, 0.3)
    # spoil B: only a fit that uses it moves off the true values
    for row in rows:
        if row["spiral"] == "B" and row["freq"] > 0:
            row["r"] *= 1.2
    assert field.fit_crowding(rows, hold_out=("B",)) == pytest.approx((0.02, 0.3), rel=1e-4, abs=0)
    assert field.fit_crowding(rows) != pytest.approx((0.02, 0.3), rel=1e-2, abs=0)


def test_rise_without_dc_row_fails():
    rows = [row for row in model_rows(0.02, 0.3) if row["freq"] > 0]
    with pytest.raises(field.FieldError, match="no DC row"):
        field.rise_errors(rows, 0.02, 0.3)
