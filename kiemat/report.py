"""Sizing report: both routes on SG13G2 with the spirals that realise them, and the worked example."""

import argparse
import dataclasses
import math
import subprocess
import sys
from pathlib import Path

from kiemat import devices, example, match, noise, shaeffer, size, spirals, target
from kiemat.ngspice import ROOT

CORNER = "typ_0"
OUTPUT = "doc/report.md"
COMMAND = "python -m kiemat report"


class ReportError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Realised:
    """One inductor of a route: the value it needs and the library spiral that gives it."""

    name: str
    wanted: float
    row: dict

    @property
    def spiral(self):
        return self.row["spiral"]


def realise(rows, name, wanted):
    return Realised(name, wanted, spirals.realise(rows, wanted * 1e9))


@dataclasses.dataclass(frozen=True)
class Route:
    """A route's stage and match at the band centre, its spirals, and NF with and without their loss."""

    name: str
    figures: dict
    inductors: list
    nf_ideal_db: float
    nf_lossy_db: float
    note: str = ""

    @property
    def area_um2(self):
        return sum(inductor.row["box_um"] ** 2 for inductor in self.inductors)


def twoport_route(goal, rows, folder):
    device = devices.characterise(goal.nx, goal.ic, goal.vce, CORNER, folder)
    transistor = noise.Transistor.from_device(device)
    freq = goal.centre_hz
    best = noise.optimum(transistor, freq)
    cs, lp = noise.input_match(best.yin, freq, goal.source_ohm)
    inductors = [realise(rows, "Le", best.le), realise(rows, "Lp", lp)]

    # series Cs (MIM, taken lossless), then Lp's spiral from the base to AC ground
    network = match.chain(match.series(match.capacitor(cs, freq)),
                          match.spiral_shunt(inductors[1].spiral, freq, device.temp))
    lossy, _, _ = match.cascade_factor(best.noise, network, goal.source_ohm, device.temp)
    ideal, _, _ = match.cascade_factor(best.noise, match.chain(match.series(match.capacitor(cs, freq)),
                                                               match.shunt(1 / (2j * math.pi * freq * lp))),
                                       goal.source_ohm, device.temp)
    figures = {"Nx": f"{device.nx}", "Fmin": f"{best.noise.fmin_db:.3f} dB",
               "Yopt": f"{best.noise.yopt.real * 1e3:.2f} {best.noise.yopt.imag * 1e3:+.2f}j mS",
               "Cex": f"{best.cex * 1e12:.3f} pF", "Le": f"{best.le * 1e9:.3f} nH", "Cs": f"{cs * 1e12:.3f} pF",
               "Lp": f"{lp * 1e9:.3f} nH"}
    return Route("two-port", figures, inductors, match.nf_db(ideal), match.nf_db(lossy))


def shaeffer_route(goal, rows, folder):
    freq = goal.centre_hz
    try:
        sweep = shaeffer.emitter_sweep(goal.ic, goal.vce, CORNER, freq, goal.source_ohm, folder)
        best, count, note = sweep.best, sweep.device.nx, ""
        per_count = sweep.per_count
    except shaeffer.EdgeError as error:
        per_count = error.per_count
        count = min(per_count, key=lambda key: per_count[key].factor)
        best = per_count[count]
        note = (f"The route gives no optimum at {CORNER}: {error}. The Shaeffer column below holds the figures at that "
                "bound, for comparison only, and no design is sized from them.")
    device = devices.characterise(count, goal.ic, goal.vce, CORNER, folder)
    transistor = noise.Transistor.from_device(device)
    parameters = noise.noise_parameters(transistor, freq, best.cex, best.le)
    inductors = [realise(rows, "Le", best.le), realise(rows, "Lb", best.lb)]

    # Lb's spiral in series from the source to the base
    lossy, _, _ = match.cascade_factor(parameters, match.spiral_series(inductors[1].spiral, freq, device.temp),
                                       goal.source_ohm, device.temp)
    ideal, _, _ = match.cascade_factor(parameters, match.series(2j * math.pi * freq * best.lb), goal.source_ohm,
                                       device.temp)
    figures = {"Nx": f"{count}", "Fmin": f"{parameters.fmin_db:.3f} dB",
               "Yopt": f"{parameters.yopt.real * 1e3:.2f} {parameters.yopt.imag * 1e3:+.2f}j mS",
               "Cex": f"{best.cex * 1e12:.3f} pF", "Le": f"{best.le * 1e9:.3f} nH", "Lb": f"{best.lb * 1e9:.3f} nH",
               "NF by Eq. 19": f"{best.nf_db:.3f} dB"}
    route = Route("Shaeffer", figures, inductors, match.nf_db(ideal), match.nf_db(lossy), note)
    return route, per_count


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ReportError("not a git checkout: the report must name the commit it was made on")
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "kiemat", "design", "cells/spirals.csv",
                              "tests/fixtures", "models"], cwd=ROOT)
    return result.stdout.strip() + (" with uncommitted changes" if changed.returncode else "")


def table_run(path):
    """The second line of the spiral table, which names the run that judged it."""
    lines = [line[2:] for line in Path(path).read_text().splitlines()[:2] if line.startswith("# ")]
    if len(lines) != 2:
        raise ReportError(f"{path} does not name its run")
    return " ".join(lines).split("from the run ", 1)[-1]


def route_table(routes):
    keys = []
    for route in routes:
        keys += [key for key in route.figures if key not in keys]
    lines = ["| figure | " + " | ".join(route.name for route in routes) + " |",
             "|---|" + "---|" * len(routes)]
    for key in keys:
        lines.append(f"| {key} | " + " | ".join(route.figures.get(key, "") for route in routes) + " |")
    lines.append("| NF, lossless match | " + " | ".join(f"{route.nf_ideal_db:.3f} dB" for route in routes) + " |")
    lines.append("| NF, spirals' loss | " + " | ".join(f"{route.nf_lossy_db:.3f} dB" for route in routes) + " |")
    lines.append("| summed spiral area | " + " | ".join(f"{route.area_um2 / 1e6:.4f} mm2" for route in routes) + " |")
    return "\n".join(lines)


def spiral_table(routes, temp_c):
    lines = ["| route | inductor | needs | spiral | L | Q 27 C | Q 85 C | cell box |", "|---|---|---|---|---|---|---|---|"]
    for route in routes:
        for inductor in route.inductors:
            row = inductor.row
            lines.append(f"| {route.name} | {inductor.name} | {inductor.wanted * 1e9:.3f} nH | {row['cell']} "
                         f"| {row['l_nh']:.3f} nH | {row['q']:.1f} | {row['q_85']:.1f} | {row['box_um']:.1f} um |")
    return "\n".join(lines)


def write(goal_path="design/lna.toml", folder=None):
    goal = target.load(goal_path)
    rows = spirals.load(ROOT / spirals.TABLE)
    made = commit()
    two = twoport_route(goal, rows, folder)
    three, per_count = shaeffer_route(goal, rows, folder)
    worked = example.run(example.load())
    temp_c = devices.lookup(CORNER).temp

    text = f"""<!-- Generated by {COMMAND} on {made}; edit kiemat/report.py, not this file. -->
# Sizing report

The input stage of the LNA sized by both routes at the typical corner ({CORNER}, {temp_c:g} C) and the band
centre of `design/lna.toml` ({goal.centre_hz / 1e9:g} GHz, npn13G2 at Ic {goal.ic * 1e3:g} mA and VCE
{goal.vce:g} V, {goal.source_ohm:g} ohm source). Every figure in this file was made by `{COMMAND}` on {made}. The
spirals come from `cells/spirals.csv`, judged by the run {table_run(ROOT / spirals.TABLE)}.

## Routes on SG13G2

The two-port route (`python -m kiemat size --route twoport --corner {CORNER}`) picks Cex and Le so that the
match's source is Yopt, then matches with a series Cs and a shunt Lp. The Shaeffer route
(`python -m kiemat size --route shaeffer --corner {CORNER}`) takes F of Eq. 19 under the match of Eqs. 20 and
21 and sweeps the emitter count. Fmin and Yopt of both are the two-port engine's, with Cbc, for the stage at the
route's Cex and Le. {three.note}

{route_table([two, three])}

The NF rows are the engine's noise parameters behind the route's input network, from a {goal.source_ohm:g} ohm
source at 290 K, with the network at {temp_c:g} C. The lossless row takes ideal inductors. The lossy row puts in
the pi model of the spiral that realises Lp or Lb, whose L may be up to 3% off the value needed, so a little
detuning is in that row too. Cs is taken lossless, and Le's spiral loss is not in the
engine. The summed area is that of the two spiral cells of each route. Lc, common to both, is left out.

## Spirals

Each inductor is realised by the geometry of highest Q in the table whose L at {spirals.F_ANALYSIS / 1e9:g} GHz
lies within 3% of the value needed.

{spiral_table([two, three], temp_c)}

## Shaeffer route against the emitter count

{size.sweep_table(size.sweep_figures(per_count))}

## Worked example

`python -m kiemat example`: both routes on the paper's transistor ("Two different LNA optimizing techniques",
Table 2), beside the paper's figures. {example.heading(worked).splitlines()[1]}

{example.table(worked)}
"""
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--target", default="design/lna.toml")
    parser.add_argument("-o", "--output", default=OUTPUT)
    parser.add_argument("--folder", default="build/report", help="run folder of the ngspice operating points")
    args = parser.parse_args(argv)
    try:
        text = write(args.target, args.folder)
    except (ReportError, target.TargetError, devices.DeviceError, noise.EngineError, shaeffer.ShaefferError,
            spirals.LibraryError, example.ExampleError, OSError) as error:
        print(f"kiemat report: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return 0
