"""Area search: optuna's TPE picks the spirals, the match values, Q1 and its bias for the least spiral area, with
the amplifier engine at every corner held to the binding rows less a design margin."""

import argparse
import dataclasses
import json
import math
import re
import shutil
import sys
import time
import tomllib
import warnings
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from kiemat import amplifier, confirm, devices, ngspice, placement, spirals

SEED = 1
TRIALS = 3000
CENTRE = 2.44e9
BAND = np.linspace(2.40e9, 2.48e9, 9)

# the search's own design targets: the binding rows less room for extraction, coupling and the returns
LIMITS = {"nf_db": 3.0, "s21_min_db": 12.0, "s11_max_db": -10.0, "idd_ma": 2.0, "core_um2": 350000.0}
MARGIN = {"nf_db": 0.3, "s21_min_db": 1.0, "s11_max_db": 2.0, "idd_ma": 0.0, "core_um2": 0.0}

# choices
EMITTERS = (6, 8, 10)
INSTANCES = (1, 2)
CURRENTS_MA = (0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)
IC_RANGE_MA = (0.9, 1.6)
MIM_SIDE_UM = {"cs": (7.0, 75.0), "cex": (7.0, 40.0), "c1": (40.0, 75.0), "cout": (7.0, 40.0)}
RPPD_LENGTH_UM = {"r_l": (4.0, 80.0), "r_b2": (1.0, 20.0)}
RPPD_WIDTH_UM = 1.0
SPIRAL_NH = {"lp": (3.0, 15.0), "le": (0.3, 2.5), "lc": (4.0, 15.0)}
WIDTHS_UM = (4.0, 6.0, 8.0, 10.0, 12.0)
SPACES_UM = (2.1, 3.0)

BIAS = Path("design/bias.toml")
DEVICES = Path("build/area/devices.json")


class SearchError(Exception):
    pass


# bias model
BIAS_IC_MA = (0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
BIAS_OP = "Kiemat LNA bias point for the search\n" + confirm.OP_CIRCUIT + """.control
run
let q1_ma = 1000*(Q1_SUM)
let idd_ma = -1000*i(Vdd)
let q1_vce = v(xdut.mid) - v(xdut.e1)
let q2_vce = v(xdut.out) - v(xdut.mid)
let q1_ccs = @q.xdut.xq1.qnpn13g2[cbcp]
print q1_ma idd_ma q1_vce q2_vce q1_ccs
quit
.endc
.end
"""
BIAS_FIGURES = ("q1_ma", "idd_ma", "q1_vce", "q2_vce", "q1_ccs")
CORNER_KEYS = ("q1_vce", "q2_vce", "ccs_per_emitter")
POINT_KEYS = ("nx", "instances", "ic_ma", "q1_ma", "idd_ma")


def _positive(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SearchError(f"{path}: {where} = {value!r} is not a number above zero")


def read_bias(path=BIAS):
    """Per corner: both VCEs and Ccs per emitter, and for each emitter count, instance count and
    design current (which sets R_ref), Q1's current and the supply current in ngspice."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SearchError(f"{path}: {error}") from None
    corners = data.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise SearchError(f"{path}: no [corner.NAME] tables")
    for name, entry in corners.items():
        if not isinstance(entry, dict):
            raise SearchError(f"{path}: corner.{name} is no table")
        for key in CORNER_KEYS:
            _positive(path, f"corner.{name}.{key}", entry.get(key))
        points = entry.get("point")
        if not isinstance(points, list) or not points:
            raise SearchError(f"{path}: corner.{name} has no [[corner.{name}.point]]")
        for number, point in enumerate(points):
            for key in POINT_KEYS:
                _positive(path, f"corner.{name}.point[{number}].{key}", point.get(key) if isinstance(point, dict) else None)
    return corners


def bias_at(entry, nx, instances, ic_ma):
    """Q1's current and the supply current at a design current, linear between the table's points."""
    points = sorted((point for point in entry["point"] if point["nx"] == nx and point["instances"] == instances),
                    key=lambda point: point["ic_ma"])
    if len(points) < 2 or not points[0]["ic_ma"] <= ic_ma <= points[-1]["ic_ma"]:
        raise SearchError(f"no bias points around {ic_ma:.3g} mA for Nx = {nx}, {instances} instance(s)")
    currents = [point["ic_ma"] for point in points]
    return (float(np.interp(ic_ma, currents, [point["q1_ma"] for point in points])),
            float(np.interp(ic_ma, currents, [point["idd_ma"] for point in points])))


def _bias_point(job):
    name, nx, instances, ic_ma, text, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lna.spice").write_text(text)
    q1 = "@q.xdut.xq1.qnpn13g2[ic]" + (" + @q.xdut.xq1b.qnpn13g2[ic]" if instances == 2 else "")
    deck = folder / "op.sp"
    deck.write_text(BIAS_OP.replace("Q1_SUM", q1))
    found = ngspice.run(deck, folder / "lna.spice", [confirm.LIBRARY], ngspice.corners()[name], wanted=BIAS_FIGURES,
                        folder=folder / "run").figures
    return name, nx, instances, ic_ma, found


def write_bias(workers=4, folder="build/area/bias"):
    """design/bias.toml from ngspice op runs of the first cut with each emitter count, instance count and design
    current, R_ref scaled as the search's schematic scales it."""
    shutil.rmtree(folder, ignore_errors=True)
    rows = {row["cell"]: row for row in spirals.load(spirals.TABLE)}
    base = Choice("spiral_w8u_s2u1_d170u_n4", "spiral_w6u_s2u1_d100u_n3", "spiral_w8u_s2u1_d190u_n5",
                  23.3, 14.6, 60.0, 13.8, 21.6, 4.0, 10, 1, FIRST_CUT_IC_MA)
    jobs = []
    for name in ngspice.corners():
        for nx in sorted({*EMITTERS, 10}):
            for instances in INSTANCES:
                for ic_ma in BIAS_IC_MA:
                    choice = dataclasses.replace(base, nx=nx, instances=instances, ic_ma=ic_ma)
                    jobs.append((name, nx, instances, ic_ma, schematic(choice, rows),
                                 f"{folder}/{name}/nx{nx}x{instances}-{ic_ma:g}"))
    with ProcessPoolExecutor(workers) as pool:
        found = list(pool.map(_bias_point, jobs))

    lines = ["# Generated by python -m kiemat.area bias: ngspice op of the first cut (cells/lna.spice) at every corner,",
             "# with Q1's emitters, instances and design current as the search's schematic sets them. The VCEs and Ccs",
             "# per emitter are read at Nx = 10, one instance and 1.4 mA.", ""]
    for name in ngspice.corners():
        first = next(figures for corner, nx, instances, ic_ma, figures in found
                     if corner == name and nx == 10 and instances == 1 and ic_ma == 1.4)
        # VCE to 10 mV: at VCE 1.07365 V, slow_85, one base current of the device search failed to converge
        lines += [f"[corner.{name}]", f"q1_vce = {first['q1_vce']:.2f}", f"q2_vce = {first['q2_vce']:.2f}",
                  f"ccs_per_emitter = {first['q1_ccs'] / 10:.5e}", ""]
        for corner, nx, instances, ic_ma, figures in found:
            if corner == name:
                lines += [f"[[corner.{name}.point]]", f"nx = {nx}", f"instances = {instances}", f"ic_ma = {ic_ma}",
                          f"q1_ma = {figures['q1_ma']:.5f}", f"idd_ma = {figures['idd_ma']:.5f}", ""]
    Path(BIAS).write_text("\n".join(lines))


# device grid
def _characterise(job):
    nx, ic, vce, corner_name, folder = job
    device = devices.characterise(nx, ic, vce, corner_name, folder)
    return {"nx": nx, "ic": ic, **{key: getattr(device, key) for key in
                                   ("gm", "gpi", "cpi", "cmu", "rb", "re", "ib", "temp")}, "ic_reached": device.ic}


def build_devices(bias, workers=4, folder="build/area/runs"):
    """Q1 at every emitter count and Q2 at Nx = 10, at the grid of currents and every corner, and the corner's
    MIM and rppd values."""
    shutil.rmtree(folder, ignore_errors=True)
    jobs = []
    for name, entry in bias.items():
        for ic in CURRENTS_MA:
            for nx in EMITTERS:
                jobs.append((nx, ic * 1e-3, entry["q1_vce"], name, f"{folder}/q1"))
            jobs.append((10, ic * 1e-3, entry["q2_vce"], name, f"{folder}/q2"))
    with ProcessPoolExecutor(workers) as pool:
        found = list(pool.map(_characterise, jobs))
    grid = {name: {"q1": {}, "q2": []} for name in bias}
    for job, figures in zip(jobs, found):
        nx, _, vce, name, where = job
        if where.endswith("q2"):
            grid[name]["q2"].append(figures)
        else:
            grid[name]["q1"].setdefault(str(nx), []).append(figures)
    known = ngspice.corners()
    for name in bias:
        elements = confirm.Elements(known[name], {RPPD_WIDTH_UM}, f"{folder}/elements/{name}")
        grid[name]["mim"] = [elements.area, elements.edge]
        grid[name]["rppd"] = [elements.sheet[RPPD_WIDTH_UM], elements.end[RPPD_WIDTH_UM]]
        grid[name]["rbp"] = {str(nx): confirm.rbp(nx, known[name]) for nx in sorted({*EMITTERS, 10})}
    return grid


def interpolate(points, ic):
    """Figures at ic, linear in log Ic between the grid's points; outside the grid is an error."""
    currents = [point["ic"] for point in points]
    if not currents[0] <= ic <= currents[-1]:
        raise SearchError(f"Ic {ic * 1e3:.3g} mA is outside the device grid {currents[0] * 1e3:g} to "
                          f"{currents[-1] * 1e3:g} mA")
    where = float(np.interp(math.log(ic), [math.log(value) for value in currents], range(len(currents))))
    low = min(int(where), len(points) - 2)
    weight = where - low
    return {key: points[low][key] * (1 - weight) + points[low + 1][key] * weight
            for key in ("gm", "gpi", "cpi", "cmu", "rb", "re", "ib", "temp")}


# one trial
@dataclasses.dataclass(frozen=True)
class Choice:
    lp: str
    le: str
    lc: str
    cs: float
    cex: float
    c1: float
    cout: float
    r_l: float
    r_b2: float
    nx: int
    instances: int
    ic_ma: float


def mim(grid, side):
    area, edge = grid["mim"]
    return area * side * side + edge * 4 * side


def rppd(grid, length):
    sheet, end = grid["rppd"]
    return sheet * length / RPPD_WIDTH_UM + end


def corner_design(choice, rows, grid, bias, fixed):
    ic = bias_at(bias, choice.nx, choice.instances, choice.ic_ma)[0] * 1e-3
    per = ic / choice.instances
    one = interpolate(grid["q1"][str(choice.nx)], per)
    q1 = amplifier.Transistor(one["gm"], one["gpi"], one["cpi"], one["cmu"], one["rb"], one["re"], per, one["ib"],
                              one["temp"], bias["ccs_per_emitter"] * choice.nx, choice.instances,
                              grid["rbp"][str(choice.nx)])
    two = interpolate(grid["q2"], ic)
    q2 = amplifier.Transistor(two["gm"], two["gpi"], two["cpi"], two["cmu"], two["rb"], two["re"], ic, two["ib"],
                              two["temp"], bias["ccs_per_emitter"] * 10, 1, grid["rbp"]["10"])
    return amplifier.Design(cs=mim(grid, choice.cs), cex=mim(grid, choice.cex), c1=mim(grid, choice.c1),
                            cout=mim(grid, choice.cout), c2=fixed["c2"], r_l=rppd(grid, choice.r_l), r_b=fixed["r_b"],
                            r_b2=rppd(grid, choice.r_b2), r_cas=fixed["r_cas"], lp=rows[choice.lp]["spiral"],
                            le=rows[choice.le]["spiral"], lc=rows[choice.lc]["spiral"], q1=q1, q2=q2,
                            temp=one["temp"])


def evaluate(choice, rows, grid, bias, fixed):
    """Per corner figures, the worst of each, the spiral area and the core box."""
    per_corner = {}
    for name, entry in bias.items():
        design = corner_design(choice, rows, grid[name], entry, fixed)
        found = amplifier.figures(design, CENTRE, BAND)
        per_corner[name] = {"nf_db": found.nf_db, "s21_min_db": found.s21_min_db, "s11_max_db": found.s11_max_db,
                            "s22_max_db": found.s22_max_db,
                            "idd_ma": bias_at(entry, choice.nx, choice.instances, choice.ic_ma)[1]}
    worst = worst_of(per_corner)
    boxes = [rows[name]["box_um"] for name in (choice.lp, choice.le, choice.lc)]
    width, height = placement.core(*boxes)
    return {"corners": per_corner, "worst": worst, "area_um2": sum(box * box for box in boxes),
            "core_um2": width * height}


def worst_of(per_corner):
    """The worst corner of each figure: the greatest NF, S11, S22 and Idd, the least S21."""
    if not per_corner:
        raise SearchError("no corner")
    worst = {}
    for key, pick in (("nf_db", max), ("s21_min_db", min), ("s11_max_db", max), ("s22_max_db", max),
                      ("idd_ma", max)):
        name = pick(per_corner, key=lambda corner: per_corner[corner][key])
        worst[key] = (per_corner[name][key], name)
    return worst


def violations(result):
    """How far each target is missed (0 or less where it holds), in the order of LIMITS."""
    worst = result["worst"]
    return [worst["nf_db"][0] - (LIMITS["nf_db"] - MARGIN["nf_db"]),
            (LIMITS["s21_min_db"] + MARGIN["s21_min_db"]) - worst["s21_min_db"][0],
            worst["s11_max_db"][0] - (LIMITS["s11_max_db"] - MARGIN["s11_max_db"]),
            worst["idd_ma"][0] - LIMITS["idd_ma"],
            (result["core_um2"] - LIMITS["core_um2"]) / 1e4]


# search
def spiral_near(rows, inductance_nh, width, space):
    """The row of that width and space whose L is nearest, the smaller cell on a tie."""
    near = [name for name, row in rows.items() if row["w_um"] == width and row["s_um"] == space]
    if not near:
        raise SearchError(f"no spiral of w = {width} um and s = {space} um in the table")
    return min(near, key=lambda name: (abs(math.log(rows[name]["l_nh"] / inductance_nh)), rows[name]["box_um"], name))


def search(rows, grid, bias, fixed, trials=TRIALS, seed=SEED, report=None):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    # constraints_func is deprecated from optuna 5.0 but still drives the TPE sampler's feasibility
    warnings.filterwarnings("ignore", category=FutureWarning, module="optuna")
    def choose(trial):
        picked = [spiral_near(rows, trial.suggest_float(f"{key}_nh", *SPIRAL_NH[key], log=True),
                              trial.suggest_categorical(f"{key}_w", WIDTHS_UM), trial.suggest_categorical(f"{key}_s", SPACES_UM))
                  for key in ("lp", "le", "lc")]
        side = lambda key: trial.suggest_float(key, *MIM_SIDE_UM[key])  # noqa: E731
        length = lambda key: trial.suggest_float(key, *RPPD_LENGTH_UM[key])  # noqa: E731
        return Choice(*picked, side("cs"), side("cex"), side("c1"), side("cout"),
                      length("r_l"), length("r_b2"), trial.suggest_categorical("nx", EMITTERS),
                      trial.suggest_categorical("instances", INSTANCES), trial.suggest_float("ic_ma", *IC_RANGE_MA))

    def objective(trial):
        choice = choose(trial)
        result = evaluate(choice, rows, grid, bias, fixed)
        trial.set_user_attr("constraints", violations(result))
        trial.set_user_attr("choice", dataclasses.asdict(choice))
        trial.set_user_attr("result", result)
        if report and (trial.number + 1) % 50 == 0:
            report(trial.number + 1, study)
        return result["area_um2"]

    sampler = optuna.samplers.TPESampler(seed=seed, constraints_func=lambda trial: trial.user_attrs["constraints"])
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.optimize(objective, n_trials=trials)
    return study


CONTINUOUS = ("cs", "cex", "c1", "cout", "r_l", "r_b2", "ic_ma")
POLISH_TRIALS = 10
POLISH_STEPS = 400


def _bounds():
    ranges = {**MIM_SIDE_UM, **RPPD_LENGTH_UM, "ic_ma": IC_RANGE_MA}
    return np.array([ranges[key][0] for key in CONTINUOUS]), np.array([ranges[key][1] for key in CONTINUOUS])


def polish(choice, rows, grid, bias, fixed, steps=POLISH_STEPS):
    """Nelder-Mead over the continuous values of a trial, with its spirals and Q1 kept, towards the targets and
    then inside them: the sum of the misses plus a hundredth of the worst RF one."""
    from scipy import optimize

    low, high = _bounds()
    start = np.array([getattr(choice, key) for key in CONTINUOUS])

    def of(x):
        return dataclasses.replace(choice, **dict(zip(CONTINUOUS, np.clip(x, low, high).tolist())))

    def cost(x):
        misses = violations(evaluate(of(x), rows, grid, bias, fixed))
        return sum(max(0.0, value) for value in misses) + 0.01 * max(misses[:3])

    found = optimize.minimize(cost, start, method="Nelder-Mead",
                              options={"maxfev": steps, "xatol": 1e-3, "fatol": 1e-6})
    polished = of(found.x)
    return polished, evaluate(polished, rows, grid, bias, fixed)


def feasible(study):
    return [trial for trial in study.trials
            if trial.user_attrs.get("constraints") and all(value <= 0 for value in trial.user_attrs["constraints"])]


def nearest_trials(study, count=10):
    """The trials that miss the targets least, by the sum of their misses."""
    missing = lambda trial: sum(max(0.0, value) for value in trial.user_attrs.get("constraints", [math.inf]))  # noqa: E731
    return sorted((trial for trial in study.trials if "constraints" in trial.user_attrs),
                  key=lambda trial: (missing(trial), trial.number))[:count]


def best_trials(study, count=10):
    return sorted(feasible(study), key=lambda trial: (trial.value, trial.number))[:count]


def fixed_values(sized, grid):
    """The cascode bias values the search keeps, at the typical corner's element values."""
    sheet, end = grid["rppd"]
    cascode = sized["r_cas"]
    return {"c2": mim(grid, float(sized["c2"]["w"])), "r_b": rppd(grid, float(sized["r_b"]["l"])),
            "r_cas": sheet * float(cascode["l"]) / float(cascode["w"]) + end}


# ngspice confirmation
FIRST_CUT_IC_MA = 1.35678  # Q1 at typ_0 in the first cut's op run (python -m kiemat confirm)
FIRST_CUT_R_REF_UM = 14.1
CONFIRM_EVERY = 25
S11_SHALLOW_DB = -20.0


def schematic(choice, rows, base="cells/lna.spice"):
    """The first cut's netlist with a trial's values. R_ref is scaled with Q1's emitters and current, since the
    reference diode has one emitter."""
    text = Path(base).read_text()

    def replace(pattern, new):
        nonlocal text
        text, count = re.subn(pattern, new, text, flags=re.M)
        if count != 1:
            raise SearchError(f"{base}: no single line for {pattern}")

    def spiral_line(instance, cell, nets):
        params = rows[cell]["spiral"].spice_params()
        return (f"{instance} {nets} inductor2 w={params['w']} s={params['s']} d={params['d']} "
                f"nr_r={params['nr_r']}")

    q1 = [f"XQ1{suffix} mid base1 e1 VSS npn13G2 Nx={choice.nx}" for suffix in ("", "B")[:choice.instances]]
    replace(r"^XQ1 .*$", "\n".join(q1))
    replace(r"^XLE .*$", spiral_line("XLE", choice.le, "e1 VSS VSS"))
    replace(r"^XLP .*$", spiral_line("XLP", choice.lp, "base1 vb1 VSS"))
    replace(r"^XLC .*$", spiral_line("XLC", choice.lc, "VCC out VSS"))
    for instance, key in (("XCEX", "cex"), ("XCS", "cs"), ("XC1", "c1"), ("XCOUT", "cout")):
        side = getattr(choice, key)
        replace(rf"^({instance} \S+ \S+ cap_cmim) w=\S+ l=\S+", rf"\1 w={side:.2f}u l={side:.2f}u")
    replace(r"^(XRL .* rppd w=1u) l=\S+", rf"\1 l={choice.r_l:.2f}u")
    replace(r"^(XRB2 .* rppd w=1u) l=\S+", rf"\1 l={choice.r_b2:.2f}u")
    reference = FIRST_CUT_R_REF_UM * choice.nx * choice.instances / 10 * FIRST_CUT_IC_MA / choice.ic_ma
    replace(r"^(XRREF .* rppd w=1u) l=\S+", rf"\1 l={reference:.2f}u")
    return text.replace("* Generated by gen/lna.py from design/lna.sized.toml; do not edit.",
                        "* Written by python -m kiemat.area for the ngspice confirmation of one trial.")


def _confirm(job):
    label, text, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "lna.spice"
    netlist.write_text(text)
    found = {}
    for name, corner in ngspice.corners().items():
        spice = confirm.spice_figures(corner, netlist, folder / name)
        op = ngspice.run(ngspice.ROOT / "benches" / "op.sp", netlist, [confirm.LIBRARY], corner,
                         wanted=["idd_ma"], folder=folder / name / "op").figures
        found[name] = {"nf_db": spice.nf_db, "s21_min_db": spice.s21_min_db, "s11_max_db": spice.s11_max_db,
                       "s22_max_db": spice.s22_max_db, "idd_ma": op["idd_ma"]}
    return label, found


def confirm_trials(entries, rows, workers=4, folder="build/area/confirm", simulate=None):
    """ngspice at every corner for each (label, choice, engine result); the largest miss of each figure."""
    shutil.rmtree(folder, ignore_errors=True)
    jobs = [(label, schematic(choice, rows), f"{folder}/{label}") for label, choice, _ in entries]
    if simulate is None:
        with ProcessPoolExecutor(workers) as pool:
            found = dict(pool.map(_confirm, jobs))
    else:
        found = dict(map(simulate, jobs))
    table = []
    for label, choice, result in entries:
        spice = found[label]
        misses = {key: max(abs(result["corners"][name][key] - spice[name][key]) for name in spice)
                  for key in ("nf_db", "s21_min_db", "s11_max_db", "idd_ma")}
        # in a deep match a few dB of S11 mean nothing, so S11 is also held where ngspice reads -20 dB or more
        misses["s11_shallow_db"] = max([abs(result["corners"][name]["s11_max_db"] - spice[name]["s11_max_db"])
                                        for name in spice if spice[name]["s11_max_db"] >= S11_SHALLOW_DB] or [0.0])
        worst = worst_of(spice)
        misses.update({f"worst_{key}": abs(result["worst"][key][0] - worst[key][0])
                       for key in ("nf_db", "s21_min_db", "s11_max_db", "idd_ma")})
        table.append({"label": label, "misses": misses, "ngspice_worst": worst,
                      "meets_rows": worst["nf_db"][0] <= LIMITS["nf_db"] and worst["s21_min_db"][0] >= LIMITS["s21_min_db"]
                      and worst["s11_max_db"][0] <= LIMITS["s11_max_db"] and worst["idd_ma"][0] <= LIMITS["idd_ma"]})
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat.area", description=__doc__.splitlines()[0])
    parser.add_argument("step", choices=["bias", "devices", "search"])
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("-o", "--output", default="build/area/search.json")
    args = parser.parse_args(argv)
    try:
        if args.step == "bias":
            write_bias(args.workers)
            print(f"wrote {BIAS}")
            return 0
        bias = read_bias()
        if args.step == "devices":
            DEVICES.parent.mkdir(parents=True, exist_ok=True)
            DEVICES.write_text(json.dumps(build_devices(bias, args.workers), indent=1) + "\n")
            print(f"wrote {DEVICES}")
            return 0
        grid = json.loads(DEVICES.read_text())
        rows = {row["cell"]: row for row in spirals.load(spirals.TABLE) if row["s_um"] >= 2.1}
        sized = confirm.read_sized("design/lna.sized.toml")
        fixed = fixed_values(sized, grid["typ_0"])
        start = time.process_time()

        def report(count, study):
            best = best_trials(study, 1)
            text = f"{best[0].value:.0f} um2 (trial {best[0].number})" if best else "none feasible"
            print(f"{count} trials, {time.process_time() - start:.0f} s: best {text}", flush=True)

        study = search(rows, grid, bias, fixed, args.trials, args.seed, report)
    except (SearchError, spirals.LibraryError, confirm.ConfirmError, devices.DeviceError, amplifier.EngineError,
            OSError, ValueError) as error:
        print(f"kiemat area: {error}", file=sys.stderr)
        return 1
    best = best_trials(study, 10) or nearest_trials(study, 10)
    polished = []
    for trial in nearest_trials(study, POLISH_TRIALS):
        choice, result = polish(Choice(**trial.user_attrs["choice"]), rows, grid, bias, fixed)
        misses = violations(result)
        polished.append({"from_trial": trial.number, "feasible": all(value <= 0 for value in misses),
                         "area_um2": result["area_um2"], "constraints": misses,
                         "choice": dataclasses.asdict(choice), "result": result})
    winners = sorted((entry for entry in polished if entry["feasible"]), key=lambda entry: entry["area_um2"])
    print(f"polished {len(polished)} nearest trials: {len(winners)} meet every target"
          + (f", least area {winners[0]['area_um2']:.0f} um2 from trial {winners[0]['from_trial']}" if winners else ""))
    entries = [(f"polished{entry['from_trial']}", Choice(**entry["choice"]), entry["result"]) for entry in polished]
    entries += [(f"trial{trial.number}", Choice(**trial.user_attrs["choice"]), trial.user_attrs["result"])
                for trial in study.trials[CONFIRM_EVERY - 1::CONFIRM_EVERY]]
    try:
        checked = confirm_trials(entries, rows, args.workers)
    except (SearchError, ngspice.SimulationError, OSError) as error:
        print(f"kiemat area: {error}", file=sys.stderr)
        return 1
    for key in checked[0]["misses"] if checked else ():
        print(f"engine against ngspice over {len(checked)} trials: largest {key} miss "
              f"{max(entry['misses'][key] for entry in checked):.3f}")
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps({"seed": args.seed, "trials": args.trials, "best": [
        {"number": trial.number, "area_um2": trial.value, **trial.user_attrs} for trial in best],
        "polished": polished, "confirmed": checked}, indent=1) + "\n")
    print(f"{len(feasible(study))} of {len(study.trials)} trials feasible; wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
