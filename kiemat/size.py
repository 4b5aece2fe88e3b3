"""Two-port route of the sizing: Cex and Le from the noise engine at each corner, then the input match."""

import argparse
import json
import sys
from pathlib import Path

from kiemat import devices, noise, target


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


def table(results):
    lines = ["| corner | Fmin | Yopt | Cex | Le | Cs | Lp |", "|---|---|---|---|---|---|---|"]
    for name, entry in results.items():
        lines.append(f"| {name} | {entry['fmin_db']:.2f} dB | {entry['yopt_ms'][0]:.2f} {entry['yopt_ms'][1]:+.2f}j mS "
                     f"| {entry['cex_pf']:.3f} pF | {entry['le_nh']:.3f} nH | {entry['cs_pf']:.3f} pF "
                     f"| {entry['lp_nh']:.3f} nH |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat size", description=__doc__.splitlines()[0])
    parser.add_argument("--route", choices=["twoport"], required=True)
    parser.add_argument("--target", default="design/lna.toml")
    parser.add_argument("--corner", action="append", help="a corner of the limits file; repeat (default: all)")
    parser.add_argument("-o", "--output", default="build/size/twoport.json")
    args = parser.parse_args(argv)
    try:
        goal = target.load(args.target)
        results = twoport(goal, args.corner)
    except (target.TargetError, devices.DeviceError, noise.EngineError) as error:
        print(f"kiemat size: {error}", file=sys.stderr)
        return 1
    print(table(results))
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps({"route": "twoport", "target": args.target, "freq_hz": goal.centre_hz,
                                  "corners": results}, indent=1) + "\n")
    return 0
