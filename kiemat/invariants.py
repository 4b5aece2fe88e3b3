"""The noise engine held to ngspice at every corner: the admittance invariant and the noise-parameter invariant."""

import argparse
import cmath
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from kiemat import devices, ngspice, noise, noisefit, stage, target
from kiemat.spiral import Spiral

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "spec" / "invariants.toml"
SIZED = ROOT / "design" / "lna.sized.toml"
TARGET = ROOT / "design" / "lna.toml"

# kit MIM density (SG13G2 Process Specification, cap_cmim), area term only
MIM_F_PER_UM2 = 1.5e-15
# the 0.1 pF stage, where twice Cbc is a fair part of the input capacitance
SMALL_CEX = 0.1e-12
# source admittances for the fit: two rings around Yopt, 0.4 and 0.8 Gopt across, every Gs at least Gopt / 5. One
# circle alone would make Lane's least squares singular.
FIT_POINTS = 6
FIT_RADII = (0.4, 0.8)


class InvariantError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Limits:
    band: tuple
    points: int
    max_error: float
    without_cbc_min_error: float
    min_sources: int
    fmin_max_error_db: float
    yopt_max_error: float


def limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise InvariantError(f"no invariants at {path}")
    try:
        data = tomllib.loads(path.read_text())
        admittance, parameters = data["admittance"], data["noise_parameters"]
        found = Limits((float(admittance["band_ghz"][0]) * 1e9, float(admittance["band_ghz"][1]) * 1e9),
                       int(admittance["points"]), float(admittance["max_error_pct"]) / 100,
                       float(admittance["without_cbc_min_error_pct"]) / 100, int(parameters["min_source_admittances"]),
                       float(parameters["fmin_max_error_db"]), float(parameters["yopt_max_error_pct"]) / 100)
    except (tomllib.TOMLDecodeError, KeyError, IndexError, TypeError, ValueError) as error:
        raise InvariantError(f"{path}: {error!r}") from None
    if found.points < 2 or found.min_sources < 4 or not found.band[0] < found.band[1]:
        raise InvariantError(f"{path}: limits {found}")
    return found


def sized_stage(path=SIZED):
    """Cex (F) and Le (H) of the sized block: the MIM by its area, the spiral by the model's L."""
    data = tomllib.loads(Path(path).read_text())
    try:
        cex = MIM_F_PER_UM2 * float(data["cex"]["w"]) * float(data["cex"]["l"])
        le = data["le"]
        inductance = Spiral(le["w"], le["s"], le["d"], le["nr_r"]).inductance()
    except (KeyError, TypeError, ValueError) as error:
        raise InvariantError(f"{path}: {error!r}") from None
    return cex, inductance


def admittance_error(engine, bench):
    """Worst over the band of the larger of the relative errors in G and in B, engine against ngspice."""
    if len(engine) != len(bench) or not bench:
        raise InvariantError(f"{len(engine)} engine points against {len(bench)} from ngspice")
    worst = 0.0
    for mine, theirs in zip(engine, bench):
        if theirs.real == 0 or theirs.imag == 0:
            raise InvariantError(f"ngspice gives Yin = {theirs}, which no relative error can be taken of")
        worst = max(worst, abs(mine.real / theirs.real - 1), abs(mine.imag / theirs.imag - 1))
    return worst


def sources_around(yopt, count=FIT_POINTS, radii=FIT_RADII):
    if not yopt.real > 0:
        raise InvariantError(f"the engine's Yopt {yopt} has no conductance")
    return [yopt + radii[k % len(radii)] * yopt.real * cmath.exp(2j * math.pi * k / count) for k in range(count)]


@dataclasses.dataclass
class Finding:
    corner: str
    sized_error: float
    small_error: float
    small_error_without_cbc: float
    engine: noise.NoiseParameters = None
    fitted: noisefit.NoiseParameters = None
    failures: list = dataclasses.field(default_factory=list)

    @property
    def fmin_error_db(self):
        return abs(self.fitted.fmin_db - self.engine.fmin_db)

    @property
    def yopt_error(self):
        return abs(self.fitted.yopt - self.engine.yopt) / abs(self.fitted.yopt)


def check_corner(corner, goal, bounds, cex, le, folder=None):
    """Both invariants at one corner; failures name the invariant."""
    device = devices.characterise(goal.nx, goal.ic, goal.vce, corner, folder)
    transistor = noise.Transistor.from_device(device)
    freqs = list(np.linspace(bounds.band[0], bounds.band[1], bounds.points))

    def engine(capacitance, with_cbc=True):
        return [noise.input_admittance(transistor, f, capacitance, le, with_cbc) for f in freqs]

    sized = stage.input_admittance(goal.nx, device.ib, goal.vce, cex, le, corner, freqs, folder)
    small = stage.input_admittance(goal.nx, device.ib, goal.vce, SMALL_CEX, le, corner, freqs, folder)
    finding = Finding(corner.name, admittance_error(engine(cex), sized), admittance_error(engine(SMALL_CEX), small),
                      admittance_error(engine(SMALL_CEX, with_cbc=False), small))

    centre = (bounds.band[0] + bounds.band[1]) / 2
    finding.engine = noise.noise_parameters(transistor, centre, cex, le)
    try:
        admittances = sources_around(finding.engine.yopt, max(FIT_POINTS, bounds.min_sources))
    except InvariantError as error:
        finding.failures.append(f"noise-parameter invariant: {corner.name}: {error}")
        admittances = None
    if admittances is not None:
        figures = stage.noise_figures(goal.nx, device.ib, goal.vce, cex, le, corner, centre, admittances, folder)
        finding.fitted = noisefit.fit(admittances, figures)
    finding.failures[:0] = judge(finding, bounds)
    return finding


def judge(finding, bounds):
    """The failure lines of a finding against the locked limits; each names its invariant."""
    failures = []
    for label, error in (("sized Cex", finding.sized_error), ("Cex 0.1 pF", finding.small_error)):
        if error > bounds.max_error:
            failures.append(f"admittance invariant: {finding.corner}, {label}: Yin off by {error * 100:.1f}% "
                            f"(at most {bounds.max_error * 100:g}%)")
    if finding.small_error_without_cbc <= bounds.without_cbc_min_error:
        failures.append(f"admittance invariant: {finding.corner}: without Cbc the 0.1 pF stage is off by only "
                        f"{finding.small_error_without_cbc * 100:.1f}% (more than "
                        f"{bounds.without_cbc_min_error * 100:g}% expected)")
    if finding.fitted is None:
        return failures
    if finding.fmin_error_db > bounds.fmin_max_error_db:
        failures.append(f"noise-parameter invariant: {finding.corner}: Fmin {finding.engine.fmin_db:.3f} dB "
                        f"against {finding.fitted.fmin_db:.3f} dB fitted (at most {bounds.fmin_max_error_db:g} dB)")
    if finding.yopt_error > bounds.yopt_max_error:
        failures.append(f"noise-parameter invariant: {finding.corner}: Yopt {finding.engine.yopt * 1e3:.2f} mS "
                        f"against {finding.fitted.yopt * 1e3:.2f} mS fitted, {finding.yopt_error * 100:.1f}% off "
                        f"(at most {bounds.yopt_max_error * 100:g}%)")
    return failures


def table(findings):
    lines = ["| corner | Yin sized Cex | Yin 0.1 pF | 0.1 pF without Cbc | Fmin engine | Fmin fitted | Yopt engine "
             "| Yopt fitted | Yopt off |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in findings:
        noise_part = "| | | | |"
        if item.fitted is not None:
            noise_part = (f"| {item.engine.fmin_db:.3f} dB | {item.fitted.fmin_db:.3f} dB "
                          f"| {item.engine.yopt.real * 1e3:.2f} {item.engine.yopt.imag * 1e3:+.2f}j mS "
                          f"| {item.fitted.yopt.real * 1e3:.2f} {item.fitted.yopt.imag * 1e3:+.2f}j mS "
                          f"| {item.yopt_error * 100:.1f}% |")
        lines.append(f"| {item.corner} | {item.sized_error * 100:.1f}% | {item.small_error * 100:.1f}% "
                     f"| {item.small_error_without_cbc * 100:.1f}% " + noise_part)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat invariants", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", help="a corner of the limits file; repeat (default: all)")
    parser.add_argument("--folder", help="run folders (default under build/ngspice)")
    args = parser.parse_args(argv)
    try:
        bounds = limits()
        goal = target.load(TARGET)
        cex, le = sized_stage()
        known = ngspice.corners()
        names = args.corner or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise InvariantError(f"unknown corner {unknown[0]}")
        findings = [check_corner(known[name], goal, bounds, cex, le, args.folder) for name in names]
    except (InvariantError, target.TargetError, devices.DeviceError, stage.StageError, noisefit.FitError,
            noise.EngineError, ngspice.SimulationError) as error:
        print(f"kiemat invariants: could not be checked: {error}", file=sys.stderr)
        return 1
    print(f"sized Cex {cex * 1e12:.3f} pF, Le {le * 1e9:.3f} nH")
    print(table(findings))
    failures = [line for item in findings for line in item.failures]
    for line in failures:
        print(line)
    return 1 if failures else 0
