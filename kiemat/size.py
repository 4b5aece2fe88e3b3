"""Sizing routes: the two-port route (Cex and Le from the noise engine, then the input match) and Shaeffer's."""

import argparse
import json
import sys
from pathlib import Path

from kiemat import devices, noise, shaeffer, target

SHAEFFER_CORNERS = ["typ_0"]


def twoport(goal, corner_names=None, folder=None):
    """Per corner: the device, the engine's optimum at the band centre, and the input match to the source."""
    found = devices.characterise_all(goal.nx, goal.ic, goal.vce, corner_names, folder)
    results = {}
    for name, device in found.items():
        transistor = noise.Transistor.from_device(device)
        best = noise.optimum(transistor, goal.centre_hz)
        cs, lp = noise.input_match(best.yin, goal.centre_hz, goal.source_ohm)
        results[name] = {"fmin_db": best.noise.fmin_db, "rn_ohm": best.noise.rn,
                         "yopt_ms": [best.noise.yopt.real * 1e3, best.noise.yopt.imag * 1e3],
                         "yin_ms": [best.yin.real * 1e3, best.yin.imag * 1e3], "cex_pf": best.cex * 1e12,
                         "le_nh": best.le * 1e9, "cs_pf": cs * 1e12, "lp_nh": lp * 1e9,
                         "gm_ms": device.gm * 1e3, "beta": device.beta, "rb_ohm": device.rb}
    return results


def shaeffer_route(goal, corner_names=None, folder=None):
    """Per corner: the emitter count, Cex, Le and Lb of least F by Eq. 19, and every count's own optimum."""
    results = {}
    for name in corner_names or SHAEFFER_CORNERS:
        sweep = shaeffer.emitter_sweep(goal.ic, goal.vce, name, goal.centre_hz, goal.source_ohm, folder)
        device = sweep.device
        results[name] = {**sweep.best.figures(), "nx": device.nx, "gm_ms": device.gm * 1e3, "beta": device.beta,
                         "cpi_ff": device.cpi * 1e15, "cmu_ff": device.cmu * 1e15,
                         "sweep": sweep_figures(sweep.per_count)}
    return results


def sweep_figures(per_count):
    return {str(count): {"f": found.factor, "nf_db": found.nf_db, "cex_pf": found.cex * 1e12, "le_nh": found.le * 1e9,
                         "lb_nh": found.lb * 1e9, "rb_ohm": found.rb} for count, found in per_count.items()}


def sweep_table(figures):
    lines = ["| Nx | F | NF | Cex | Le | Lb | rb |", "|---|---|---|---|---|---|---|"]
    for count, entry in figures.items():
        lines.append(f"| {count} | {entry['f']:.6f} | {entry['nf_db']:.4f} dB | {entry['cex_pf']:.3f} pF "
                     f"| {entry['le_nh']:.3f} nH | {entry['lb_nh']:.2f} nH | {entry['rb_ohm']:.2f} ohm |")
    return "\n".join(lines)


def shaeffer_table(results):
    lines = ["| corner | Nx | NF | Cex | Le | Lb | K | fT | rb |", "|---|---|---|---|---|---|---|---|---|"]
    for name, entry in results.items():
        lines.append(f"| {name} | {entry['nx']} | {entry['nf_db']:.3f} dB | {entry['cex_pf']:.3f} pF "
                     f"| {entry['le_nh']:.3f} nH | {entry['lb_nh']:.2f} nH | {entry['k']:.3f} "
                     f"| {entry['ft_ghz']:.1f} GHz | {entry['rb_ohm']:.2f} ohm |")
    return "\n".join(lines)


def table(results):
    lines = ["| corner | Fmin | Yopt | Cex | Le | Cs | Lp |", "|---|---|---|---|---|---|---|"]
    for name, entry in results.items():
        lines.append(f"| {name} | {entry['fmin_db']:.2f} dB | {entry['yopt_ms'][0]:.2f} {entry['yopt_ms'][1]:+.2f}j mS "
                     f"| {entry['cex_pf']:.3f} pF | {entry['le_nh']:.3f} nH | {entry['cs_pf']:.3f} pF "
                     f"| {entry['lp_nh']:.3f} nH |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat size", description=__doc__.splitlines()[0])
    parser.add_argument("--route", choices=["twoport", "shaeffer"], required=True)
    parser.add_argument("--target", default="design/lna.toml")
    parser.add_argument("--corner", action="append",
                        help="a corner of the limits file; repeat (default: all for twoport, typ_0 for shaeffer)")
    parser.add_argument("-o", "--output", help="default build/size/ROUTE.json")
    args = parser.parse_args(argv)
    try:
        goal = target.load(args.target)
        if args.route == "twoport":
            results = twoport(goal, args.corner)
            printed = table(results)
        else:
            results = shaeffer_route(goal, args.corner)
            printed = shaeffer_table(results)
    except shaeffer.EdgeError as error:
        print(sweep_table(sweep_figures(error.per_count)))
        print(f"kiemat size: {error}", file=sys.stderr)
        return 1
    except (target.TargetError, devices.DeviceError, noise.EngineError, shaeffer.ShaefferError) as error:
        print(f"kiemat size: {error}", file=sys.stderr)
        return 1
    print(printed)
    if args.route == "shaeffer":
        for name, entry in results.items():
            print(f"\n{name}, every emitter count:")
            print(sweep_table(entry["sweep"]))
    output = Path(args.output or f"build/size/{args.route}.json")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps({"route": args.route, "target": args.target, "freq_hz": goal.centre_hz,
                                  "corners": results}, indent=1) + "\n")
    return 0
