"""Field solve of a drawn inductor2's metal with the PEEC solver pypeec: series L and R from DC to a few GHz."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

from kiemat.pex import Nets
from kiemat.spiral import R_TOPVIA2, RS_TM1, RS_TM2, THICK_TM1, THICK_TM2, Spiral

ROOT = Path(__file__).resolve().parent.parent
SHAPES_SCRIPT = ROOT / "layout" / "spiral_shapes.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"

# TopVia2 height between TopMetal1 and TopMetal2, SG13G2 Process Specification, 2.16 (TILTM2)
VIA_HEIGHT = 2.8e-6
METALS = {"TopMetal1": (RS_TM1, THICK_TM1), "TopMetal2": (RS_TM2, THICK_TM2)}
CUT = "TopVia2"
PIN = "IND.pin"
# cuts of one landing are 1.06 um apart, landings tens of um
LANDING_GAP_UM = 2.0
MOST_VOXELS = 10_000_000

# Solver options: the pypeec defaults, with the residual held (not only the complex power) and one FFT worker.
TOLERANCE = {
    "parallel_sweep": {"n_jobs": 0, "n_threads": None},
    "integral_simplify": 20.0,
    "biot_savart": "face",
    "dense_options": {
        "method": "fft", "split": True,
        "fft_options": {"library": "SciPy", "scipy_worker": 1, "fftw_thread": 1, "fftw_cache": False,
                        "fftw_timeout": 100.0, "fftw_byte_align": 16}},
    "factorization_options": {
        "schur": True, "library": "SuperLU",
        "pyamg_options": {"tol": 1.0e-6, "solver": "root", "krylov": None},
        "pardiso_options": {"thread_pardiso": 1, "thread_mkl": 1}},
    "solver_options": {
        "coupling": "direct",
        "status_options": {"ignore_status": False, "ignore_res": False, "rel_tol": 1.0e-3, "abs_tol": 1.0e-9},
        "power_options": {"stop": True, "n_min": 4, "n_cmp": 3, "rel_tol": 1.0e-4, "abs_tol": 1.0e-10},
        "direct_options": {"solver": "gmres", "rel_tol": 1.0e-6, "abs_tol": 1.0e-12, "n_inner": 20, "n_outer": 40},
        "segregated_options": {
            "rel_tol": 1.0e-6, "abs_tol": 1.0e-12, "relax_electric": 1.0, "relax_magnetic": 1.0,
            "n_min": 2, "n_max": 20,
            "iter_electric_options": {"solver": "gmres", "rel_tol": 1.0e-6, "abs_tol": 1.0e-12,
                                      "n_inner": 20, "n_outer": 20},
            "iter_magnetic_options": {"solver": "gmres", "rel_tol": 1.0e-6, "abs_tol": 1.0e-12,
                                      "n_inner": 20, "n_outer": 20}}},
    "condition_options": {"check": True, "tolerance_electric": 1.0e15, "tolerance_magnetic": 1.0e15,
                          "norm_options": {"t_accuracy": 2, "n_iter_max": 25}},
}


class FieldError(Exception):
    pass


# shapes

def _point(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise FieldError(f"{where}: {value!r} is not a point")
    for number in value:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise FieldError(f"{where}: {value!r} is not a point")
    return [float(value[0]), float(value[1])]


def _ring(value, where):
    if not isinstance(value, list) or len(value) < 3:
        raise FieldError(f"{where}: a polygon needs three points or more")
    return [_point(point, where) for point in value]


def read_shapes(path):
    """The JSON that layout/spiral_shapes.py writes: spiral parameters and polygons (um) by layer."""
    path = Path(path)
    if not path.is_file():
        raise FieldError(f"no shapes at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FieldError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise FieldError(f"{path}: not a table of layers")
    shapes = {}
    for layer in (*METALS, CUT, PIN):
        polygons = data.get(layer)
        if not isinstance(polygons, list):
            raise FieldError(f"{path}: no {layer} list")
        shapes[layer] = []
        for number, polygon in enumerate(polygons):
            where = f"{path}: {layer} polygon {number}"
            if not isinstance(polygon, dict) or "hull" not in polygon:
                raise FieldError(f"{where} has no hull")
            shapes[layer].append({"hull": _ring(polygon["hull"], where),
                                  "holes": [_ring(hole, where) for hole in polygon.get("holes", [])]})
    if len(shapes[PIN]) != 2:
        raise FieldError(f"{path}: {len(shapes[PIN])} pins, an inductor2 has 2")
    spiral = data.get("spiral")
    if not isinstance(spiral, dict):
        raise FieldError(f"{path}: no spiral parameters")
    shapes["spiral"] = spiral
    return shapes


def _box(polygon):
    xs = [x for x, _ in polygon["hull"]]
    ys = [y for _, y in polygon["hull"]]
    return min(xs), min(ys), max(xs), max(ys)


def _overlaps(one, other):
    return one[0] < other[2] and other[0] < one[2] and one[1] < other[3] and other[1] < one[3]


def landings(cuts):
    """The cut squares grouped into landings: (box, count) each, in um."""
    boxes = [_box(cut) for cut in cuts]
    half = LANDING_GAP_UM / 2
    grown = [(left - half, bottom - half, right + half, top + half) for left, bottom, right, top in boxes]
    joined = Nets()
    for one in range(len(boxes)):
        for other in range(one + 1, len(boxes)):
            if _overlaps(grown[one], grown[other]):
                joined.join(one, other)
    groups = {}
    for index, box in enumerate(boxes):
        groups.setdefault(joined.find(index), []).append(box)
    found = []
    for group in groups.values():
        box = (min(b[0] for b in group), min(b[1] for b in group), max(b[2] for b in group), max(b[3] for b in group))
        found.append((box, len(group)))
    return sorted(found)


def pin_metal(shapes):
    """The metal that carries both leads at the pins."""
    for metal in METALS:
        boxes = [_box(polygon) for polygon in shapes[metal]]
        if all(any(_overlaps(_box(pin), box) for box in boxes) for pin in shapes[PIN]):
            return metal
    raise FieldError("no metal reaches both pins")


def bar_shapes(length, width, voxel):
    """A straight TopMetal2 bar (um) with a pin one voxel long past each end, in the form read_shapes gives."""
    def box(left, bottom, right, top):
        return {"hull": [[left, bottom], [right, bottom], [right, top], [left, top]], "holes": []}
    half = width / 2
    return {"TopMetal1": [], CUT: [], "TopMetal2": [box(-voxel, -half, length + voxel, half)],
            PIN: [box(-voxel, -half, 0.0, half), box(length, -half, length + voxel, half)], "spiral": None}


# voxel problem

class Grid:
    """Voxel sizes and the voxel count of each layer of the stack (bottom up: TopMetal1, TopVia2, TopMetal2)."""

    def __init__(self, voxel_um, layer_um):
        self.voxel = float(voxel_um)
        self.layer = float(layer_um)
        if not (math.isfinite(self.voxel) and self.voxel > 0 and math.isfinite(self.layer) and self.layer > 0):
            raise FieldError(f"voxel {voxel_um!r} um and layer {layer_um!r} um must be positive")
        self.layers = {}
        for name, thickness in (("TopMetal1", THICK_TM1), (CUT, VIA_HEIGHT), ("TopMetal2", THICK_TM2)):
            count = round(thickness * 1e6 / self.layer)
            if count < 1:
                raise FieldError(f"layer {layer_um:g} um is thicker than {name}")
            self.layers[name] = count

    def height(self, name):
        return self.layers[name] * self.layer * 1e-6

    def outward(self, box, origin):
        """box grown to the voxel grid that starts at origin, um."""
        step = self.voxel
        return (origin[0] + math.floor((box[0] - origin[0]) / step + 1e-9) * step,
                origin[1] + math.floor((box[1] - origin[1]) / step + 1e-9) * step,
                origin[0] + math.ceil((box[2] - origin[0]) / step - 1e-9) * step,
                origin[1] + math.ceil((box[3] - origin[1]) / step - 1e-9) * step)


def _polygon(layer, hull, holes=()):
    return {"shape_layer": [layer], "shape_operation": "add", "shape_type": "polygon",
            "shape_data": {"buffer": 0.0,
                           "coord_shell": [[x * 1e-6, y * 1e-6] for x, y in hull],
                           "coord_holes": [[[x * 1e-6, y * 1e-6] for x, y in hole] for hole in holes]}}


def _rectangle(layer, box):
    left, bottom, right, top = box
    return _polygon(layer, [[left, bottom], [right, bottom], [right, top], [left, top]])


def problem(shapes, grid, frequencies):
    """pypeec's geometry and problem for the spiral between its two pins, and the landings' equivalent metal.

    A landing of n TopVia2 cuts is drawn as one block over the cuts' box, whose resistivity gives it
    the resistance of n cuts in parallel (1.1 ohm each), because cuts of 0.9 um can't be resolved."""
    frequencies = [float(value) for value in frequencies]
    if not frequencies or any(not math.isfinite(value) or value < 0 for value in frequencies):
        raise FieldError(f"frequencies {frequencies!r} must be zero or positive")

    # grid aligned to the left pin's lower left corner
    pins = sorted((_box(pin) for pin in shapes[PIN]), key=lambda box: box[0])
    every = [_box(polygon) for metal in METALS for polygon in shapes[metal]]
    origin = (pins[0][0], pins[0][1])
    extent = grid.outward((min(b[0] for b in every), min(b[1] for b in every),
                           max(b[2] for b in every), max(b[3] for b in every)), origin)
    columns = round((extent[2] - extent[0]) / grid.voxel)
    rows = round((extent[3] - extent[1]) / grid.voxel)
    voxels = columns * rows * sum(grid.layers.values())
    if voxels > MOST_VOXELS:
        raise FieldError(f"{voxels} voxels in the box, more than {MOST_VOXELS}: take larger voxels")

    lead = pin_metal(shapes)
    geometry_shape, resistivity = {}, {}
    for name, layer in (("tm1", "TopMetal1"), ("tm2", "TopMetal2")):
        if shapes[layer]:
            geometry_shape[name] = [_polygon(layer, polygon["hull"], polygon["holes"]) for polygon in shapes[layer]]
            resistivity[name] = METALS[layer][0] * grid.height(layer)
    if "tm2" not in geometry_shape:
        raise FieldError("the shapes hold no TopMetal2")
    metals = list(geometry_shape)
    geometry_shape["src"] = [_rectangle(lead, pins[0])]
    geometry_shape["sink"] = [_rectangle(lead, pins[1])]
    resistivity["src"] = resistivity["sink"] = METALS[lead][0] * grid.height(lead)
    for number, (box, count) in enumerate(landings(shapes[CUT])):
        snapped = grid.outward(box, origin)
        area = (snapped[2] - snapped[0]) * (snapped[3] - snapped[1]) * 1e-12
        name = f"via{number}"
        geometry_shape[name] = [_rectangle(CUT, snapped)]
        resistivity[name] = R_TOPVIA2 / count * area / grid.height(CUT)
    domains = [name for name in geometry_shape if name not in ("src", "sink")]
    geometry = {
        "mesh_type": "shape",
        "data_voxelize": {
            "param": {"dx": grid.voxel * 1e-6, "dy": grid.voxel * 1e-6, "dz": grid.layer * 1e-6, "cz": 0.0,
                      "simplify": None, "construct": None,
                      "xy_min": [extent[0] * 1e-6, extent[1] * 1e-6], "xy_max": [extent[2] * 1e-6, extent[3] * 1e-6]},
            "layer_stack": [{"n_layer": grid.layers[name], "tag_layer": name}
                            for name in ("TopMetal1", CUT, "TopMetal2")],
            "geometry_shape": geometry_shape,
        },
        "data_point": {"check_cloud": False, "filter_cloud": False, "pts_cloud": []},
        "data_resampling": {"use_reduce": False, "use_resample": False, "resampling_factor": [1, 1, 1]},
        "data_conflict": {"resolve_rules": True, "resolve_random": False,
                          "conflict_rules": [{"domain_resolve": metals, "domain_keep": ["src", "sink"]}]},
        "data_integrity": {
            "check_integrity": True,
            "domain_connected": {"conductor": {"domain_group": [domains, ["src"], ["sink"]], "connected": True}},
            "domain_adjacent": {"terminal": {"domain_group": [["src"], ["sink"]], "connected": False}}},
    }

    materials = {name: {"domain_list": [name], "material_type": "electric", "orientation_type": "isotropic",
                        "var_type": "lumped"} for name in resistivity}
    values = {name: {"rho_re": rho, "rho_im": 0.0} for name, rho in resistivity.items()}
    sources = {"src": {"I_re": 1.0, "I_im": 0.0, "Y_re": 0.0, "Y_im": 0.0},
               "sink": {"V_re": 0.0, "V_im": 0.0, "Z_re": 0.0, "Z_im": 0.0}}
    sweep, previous = {}, None
    for number, frequency in enumerate(sorted(set(frequencies))):
        name = f"f{number}"
        sweep[name] = {"init": previous, "param": {"freq": frequency, "material_val": values, "source_val": sources}}
        previous = name
    definition = {
        "material_def": materials,
        "source_def": {"src": {"domain_list": ["src"], "source_type": "current", "var_type": "lumped"},
                       "sink": {"domain_list": ["sink"], "source_type": "voltage", "var_type": "lumped"}},
        "sweep_solver": sweep,
    }
    return geometry, definition, voxels


def impedances(solution):
    """(frequency, Z) from pypeec's solution, in frequency order; a sweep that did not converge fails."""
    if not isinstance(solution, dict) or not isinstance(solution.get("data_sweep"), dict):
        raise FieldError("the solution holds no sweep")
    if solution.get("status") is not True:
        raise FieldError("pypeec reports a failed solve")
    found = []
    for name, sweep in solution["data_sweep"].items():
        for key in ("solution_ok", "solver_ok", "condition_ok"):
            if sweep.get(key) is not True:
                raise FieldError(f"sweep {name}: {key} is {sweep.get(key)!r}")
        try:
            source, sink = sweep["source_values"]["src"], sweep["source_values"]["sink"]
            current = complex(source["I"])
            impedance = (complex(source["V"]) - complex(sink["V"])) / current
            frequency = float(sweep["freq"])
        except (KeyError, TypeError, ZeroDivisionError) as error:
            raise FieldError(f"sweep {name}: no terminal values ({error})") from None
        if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)):
            raise FieldError(f"sweep {name}: Z = {impedance} is not finite")
        found.append((frequency, impedance))
    if not found:
        raise FieldError("the solution holds no sweep")
    return sorted(found)


def solve(shapes, grid, frequencies):
    """(frequency, Z) of the spiral between its pins, and the voxel count. Needs pypeec."""
    geometry, definition, _ = problem(shapes, grid, frequencies)
    try:
        import pypeec
    except ImportError as error:
        raise FieldError(f"pypeec is not installed in {sys.executable}: {error}") from None
    voxel = pypeec.run_mesher_data(geometry)
    solution = pypeec.run_solver_data(voxel, definition, TOLERANCE)
    count = sum(len(indices) for indices in voxel["domain_def"].values())
    return impedances(solution), count


# hand figures

def hand_dc(shapes):
    """The model's DC resistance of the same spiral (ohm, 27 C): sheet resistance times squares along the
    centre lines, and the landings' cuts."""
    spiral = shapes["spiral"]
    return Spiral(spiral["w"], spiral["s"], spiral["d"], spiral["nr_r"]).resistance(0.0)


def draw(w, s, d, turns, output, klayout=None):
    """Writes the PCell's shapes for one spiral through KLayout."""
    klayout = klayout or shutil.which("klayout")
    if not klayout:
        raise FieldError("klayout is not on the path")
    command = [klayout, "-zz", "-rd", f"w={w:g}", "-rd", f"s={s:g}", "-rd", f"d={d:g}", "-rd", f"turns={int(turns)}",
               "-rd", f"output={output}", "-r", str(SHAPES_SCRIPT)]
    run = subprocess.run(command, capture_output=True, text=True,
                         env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH)))
    if run.returncode != 0 or not Path(output).is_file():
        raise FieldError(f"drawing w={w:g} s={s:g} d={d:g} nr_r={turns} failed: {run.stderr.strip()[-400:]}")
    return read_shapes(output)


# study: the block's spirals and others that span the model's range
SPIRALS = [
    ("w12n3", 12.0, 2.1, 180.0, 3),
    ("w4n5", 4.0, 2.1, 100.0, 5),
    ("w4n2", 4.0, 2.1, 80.0, 2),
    ("Le", 6.0, 2.1, 100.0, 3),
    ("Lp", 8.0, 2.1, 170.0, 4),
    ("Lc", 8.0, 2.1, 190.0, 5),
]
FREQUENCIES = [0.0, 1e8, 1e9, 2.44e9, 5e9]
# every spiral at 1 um across and 0.5 um high, and its DC resistance again on the finer 0.5 um grid
GRIDS = [((1.0, 0.5), FREQUENCIES), ((0.5, 0.5), [0.0])]
VOXEL_STUDY = ("Le", [(grid, FREQUENCIES) for grid in [(2.0, 1.0), (1.0, 0.5), (1.0, 0.25), (0.5, 0.5), (0.5, 0.25)]])


def study(folder, spirals, grids):
    """One row per spiral, grid and frequency with the field solver's R and L."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for name, w, s, d, turns in spirals:
        shapes = draw(w, s, d, turns, folder / f"{name}.json")
        for (voxel, layer), frequencies in grids:
            results, count = solve(shapes, Grid(voxel, layer), frequencies)
            for frequency, impedance in results:
                rows.append({"spiral": name, "w": w, "s": s, "d": d, "nr_r": turns, "voxel_um": voxel,
                             "layer_um": layer, "voxels": count, "freq": frequency, "r": impedance.real,
                             "l": impedance.imag / (2 * math.pi * frequency) if frequency else 0.0})
                print(f"{name} {voxel:g}/{layer:g} um, {count} voxels: f = {frequency:g} Hz, "
                      f"R = {rows[-1]['r']:.4f} ohm, L = {rows[-1]['l'] * 1e9:.4f} nH", flush=True)
    return rows


COLUMNS = ["spiral", "w", "s", "d", "nr_r", "voxel_um", "layer_um", "voxels", "freq", "r", "l"]


def write_table(rows, path, command):
    lines = [f"# generated by {command}: pypeec 5.8.0 on the PCell's metal at 27 C; r in ohm, l in H (0 at DC)",
             ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(f"{row[column]:.6g}" if isinstance(row[column], float) else str(row[column])
                              for column in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Rows of a study table; a missing column or a number that won't parse fails."""
    path = Path(path)
    if not path.is_file():
        raise FieldError(f"no study table at {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != COLUMNS:
        raise FieldError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise FieldError(f"{path}: row {number} has {len(cells)} cells")
        row = {"spiral": cells[0]}
        for column, cell in zip(COLUMNS[1:], cells[1:]):
            try:
                row[column] = float(cell)
            except ValueError:
                raise FieldError(f"{path}: row {number}: {column} = {cell!r} is not a number") from None
            if not math.isfinite(row[column]):
                raise FieldError(f"{path}: row {number}: {column} = {cell!r} is not finite")
        rows.append(row)
    if not rows:
        raise FieldError(f"{path}: no rows")
    return rows


def comparison(rows):
    """Per spiral and frequency: the solver's and the model's R, L and Q of the metal, and the DC check."""
    found = []
    for row in rows:
        spiral = Spiral(row["w"], row["s"], row["d"], int(row["nr_r"]))
        frequency = row["freq"]
        model_r = spiral.resistance(frequency)
        entry = dict(row, model_r=model_r, model_l=spiral.inductance(), r_error=row["r"] / model_r - 1)
        if frequency > 0:
            omega = 2 * math.pi * frequency
            if row["l"] <= 0 or row["r"] <= 0:
                raise FieldError(f"{row['spiral']} at {frequency:g} Hz: R {row['r']!r} and L {row['l']!r}")
            entry.update(q=omega * row["l"] / row["r"], model_q=omega * spiral.inductance() / model_r,
                         l_error=row["l"] / spiral.inductance() - 1)
        found.append(entry)
    return found


def rise_errors(rows, crowding, rolloff):
    """The model's rise of R over its DC value against the solver's, for each row above DC: model / field - 1.
    Each spiral's DC row on the same grid is the reference, so the grid's own DC error drops out."""
    dc = {(row["spiral"], row["voxel_um"], row["layer_um"]): row["r"] for row in rows if row["freq"] == 0}
    errors = []
    for row in rows:
        if row["freq"] == 0:
            continue
        key = (row["spiral"], row["voxel_um"], row["layer_um"])
        if key not in dc:
            raise FieldError(f"{row['spiral']}: no DC row on the {row['voxel_um']:g} um grid")
        spiral = Spiral(row["w"], row["s"], row["d"], int(row["nr_r"]), crowding, rolloff)
        model = spiral.resistance(row["freq"]) / spiral.resistance(0.0)
        errors.append((row, model / (row["r"] / dc[key]) - 1))
    return errors


def fit_crowding(rows, hold_out=(), lowest=1e9):
    """CROWDING and ROLLOFF that fit the solver's rise of R from lowest up, on every spiral but those held out."""
    from scipy.optimize import least_squares

    fitted = [row for row in rows if row["spiral"] not in hold_out and (row["freq"] == 0 or row["freq"] >= lowest)]
    if not any(row["freq"] > 0 for row in fitted):
        raise FieldError("no rows to fit")
    result = least_squares(lambda values: [error for _, error in rise_errors(fitted, *values)], [0.03, 0.1],
                           bounds=([0.0, 0.0], [1.0, 10.0]))
    if not result.success:
        raise FieldError(f"the fit did not converge: {result.message}")
    return tuple(float(value) for value in result.x)


def markdown(entries, lowest=1e9):
    """The design document's table: DC and every frequency from lowest up, the solver against the model."""
    lines = ["| spiral | voxel, layer | voxels | f | R field | R model | R field/model - 1 | L field | L model "
             "| L field/model - 1 | Q field | Q model |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    order = ["Le", "Lp", "Lc", "w4n2", "w4n5", "w12n3"]
    for entry in sorted(entries, key=lambda item: order.index(item["spiral"]) if item["spiral"] in order else len(order)):
        start = (f"| {entry['spiral']} | {entry['voxel_um']:g}, {entry['layer_um']:g} um | {entry['voxels']:.0f} "
                 f"| {'DC' if entry['freq'] == 0 else format(entry['freq'] / 1e9, 'g') + ' GHz'} "
                 f"| {entry['r']:.3f} | {entry['model_r']:.3f} | {entry['r_error'] * 100:+.1f}% ")
        if entry["freq"] == 0:
            lines.append(start + "| | | | | |")
        elif entry["freq"] >= lowest:
            lines.append(start + f"| {entry['l'] * 1e9:.3f} | {entry['model_l'] * 1e9:.3f} "
                                 f"| {entry['l_error'] * 100:+.1f}% | {entry['q']:.1f} | {entry['model_q']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat.field", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("solve", help="one spiral from its shapes")
    one.add_argument("shapes", help="JSON from layout/spiral_shapes.py")
    one.add_argument("--voxel", type=float, required=True, help="voxel side in x and y, um")
    one.add_argument("--layer", type=float, required=True, help="voxel height, um")
    one.add_argument("--freq", type=float, action="append", required=True, help="Hz; 0 for DC; repeat")
    many = commands.add_parser("study", help="the study's spirals, or the voxel study")
    many.add_argument("--voxels", action="store_true", help="the voxel study on one spiral instead")
    many.add_argument("--folder", default="build/field", help="shapes and logs")
    many.add_argument("-o", "--output", required=True, help="CSV table")
    table = commands.add_parser("compare", help="a study table against the model, as Markdown")
    table.add_argument("table", help="CSV from the study")
    fit = commands.add_parser("fit", help="the crowding coefficients from a study table")
    fit.add_argument("table", help="CSV from the study")
    fit.add_argument("--hold-out", action="append", default=[], help="a spiral left out of the fit; repeat")
    args = parser.parse_args(argv)
    try:
        if args.command == "compare":
            print(markdown(comparison(read_table(args.table))))
            return 0
        if args.command == "fit":
            rows = [row for row in read_table(args.table) if row["voxel_um"] == 1.0]
            crowding, rolloff = fit_crowding(rows, args.hold_out)
            print(f"crowding = {crowding:.4f}, rolloff = {rolloff:.4f} (held out: {', '.join(args.hold_out) or 'none'})")
            for row, error in rise_errors(rows, crowding, rolloff):
                if row["freq"] >= 1e9:
                    print(f"{row['spiral']} {row['freq'] / 1e9:g} GHz: rise of R {error * 100:+.1f}%")
            return 0
        if args.command == "solve":
            shapes = read_shapes(args.shapes)
            results, count = solve(shapes, Grid(args.voxel, args.layer), args.freq)
            print(f"{count} voxels; hand DC resistance {hand_dc(shapes):.4f} ohm")
            for frequency, impedance in results:
                inductance = f"{impedance.imag / (2 * math.pi * frequency) * 1e9:.4f} nH" if frequency else "-"
                print(f"f = {frequency:g} Hz  R = {impedance.real:.4f} ohm  L = {inductance}")
            return 0
        if args.voxels:
            name, grids = VOXEL_STUDY
            spirals = [spiral for spiral in SPIRALS if spiral[0] == name]
        else:
            spirals, grids = SPIRALS, GRIDS
        rows = study(args.folder, spirals, grids)
        command = "python -m kiemat.field study" + (" --voxels" if args.voxels else "") + f" -o {args.output}"
        write_table(rows, args.output, command)
    except FieldError as error:
        print(f"kiemat.field: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
