"""The sp bench at every corner with and without the spirals' mutual coupling from the layout."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiemat import ngspice  # noqa: E402
from kiemat.coupling import CouplingError, coupling_from_gds, k_lines  # noqa: E402

FIGURES = ("s11_max_db", "s21_min_db", "s22_max_db")
WORST = {"s11_max_db": max, "s21_min_db": min, "s22_max_db": max}


class BenchError(Exception):
    pass


def limits(path=ngspice.LIMITS):
    """The binding bounds of the limits file on the sp figures that this run gives."""
    import tomllib
    bounds = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        figure = row.get("figure", "")
        if figure.startswith("sp.") and figure[3:] in FIGURES and not row.get("stretch"):
            bounds[figure[3:]] = (row.get("min"), row.get("max"))
    for name in ("s11_max_db", "s21_min_db"):
        if name not in bounds:
            raise BenchError(f"{path} has no binding row on sp.{name}")
    return bounds


def misses(found, bounds):
    """Each figure that is past its bound, as text."""
    text = []
    for name, (low, high) in bounds.items():
        if low is not None and found[name] < low:
            text.append(f"{name} = {found[name]:.4f} is under {low}")
        if high is not None and found[name] > high:
            text.append(f"{name} = {found[name]:.4f} is over {high}")
    return text


def listed(path):
    """Figures whose miss stands on the open list as kiemat:coupled:FIGURE."""
    rows = set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or line.startswith("#") or not words[0].startswith("kiemat:coupled"):
            continue
        parts = words[0].split(":")
        if len(parts) != 3 or parts[2] not in FIGURES or len(words) < 2:
            raise BenchError(f"{path}, line {number}: cannot read the row '{line[:60]}'")
        rows.add(parts[2])
    return rows


def judge(missed, rows):
    """Failures: a miss that the open list lacks, and a listed figure that no longer misses."""
    names = {line.split()[0] for line in missed}
    return ([line for line in missed if line.split()[0] not in rows]
            + [f"{name} is listed as open but meets its row; remove kiemat:coupled:{name}"
               for name in sorted(rows - names)])


def block_instance(text, block="lna"):
    """Name of the instance of the block in a bench."""
    names = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0].lower() == "x":
            positional = [word for word in words if "=" not in word]
            if positional[-1].lower() == block:
                names.append(words[0].lower())
    if len(names) != 1:
        raise BenchError(f"the bench holds {len(names)} instances of {block}, not one")
    return names[0]


def coupled_deck(bench, lines):
    """The bench with the K lines ahead of its control block; relative includes made absolute."""
    text = Path(bench).read_text()
    body = []
    for line in text.split("\n"):
        include = re.match(r"""(?i)^(\s*\.inc\w*)\s+['"]?([^'"\s]+)['"]?""", line)
        if include and not Path(include[2]).is_absolute():
            line = f'{include[1]} "{(Path(bench).parent / include[2]).resolve()}"'
        body.append(line)
    for index, line in enumerate(body):
        if index and line.strip().lower() in (".control", ".end"):
            return "\n".join(body[:index] + ["* mutual coupling of the placed spirals", *lines] + body[index:])
    raise BenchError(f"{bench} has neither .control nor .end")


def worst(results):
    """Worst value of each figure over the corners: {corner: {figure: value}} -> {figure: value}."""
    if not results:
        raise BenchError("no corner ran")
    found = {}
    for name, pick in WORST.items():
        values = [figures[name] for figures in results.values() if name in figures]
        if len(values) != len(results):
            raise BenchError(f"{name} is missing at some corner")
        found[name] = pick(values)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/coupled.py", description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "lna.spice"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "lna.gds"))
    parser.add_argument("--bench", default=str(ROOT / "benches" / "sp.sp"))
    parser.add_argument("--cell", default="lna")
    parser.add_argument("--include", action="append", help="model files (default: models/inductor2.lib)")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: all)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "coupled"), help="run folders go below it")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"),
                        help="open list; a miss passes only where it holds kiemat:coupled:FIGURE")
    args = parser.parse_args(argv)

    try:
        return run(args)
    except (BenchError, CouplingError, ngspice.SimulationError, OSError) as error:
        print(f"coupled: {error}", file=sys.stderr)
        return 1


def run(args):
    includes = args.include or [str(ROOT / "models" / "inductor2.lib")]
    for path in (args.netlist, args.gds, args.bench, *includes):
        if not Path(path).is_file():
            raise BenchError(f"{path} does not exist")
    every = ngspice.corners()
    names = args.corner or list(every)
    if unknown := [name for name in names if name not in every]:
        raise BenchError(f"no corner {unknown[0]} in the limits file")

    bounds = limits()
    rows = listed(args.pending)
    pairs = coupling_from_gds(args.gds, args.cell, args.netlist)
    if not pairs:
        raise BenchError(f"{args.gds} holds fewer than two spirals")
    spirals = {}
    for pair in pairs:
        spirals.setdefault(pair.first.name, pair.first)
        spirals.setdefault(pair.second.name, pair.second)
    for placed in spirals.values():
        la, lb = (net or "no label" for net in placed.leads)
        print(f"{placed.name}: {placed.spiral}, LA on {la}, LB on {lb}, p = {placed.nets[0]}")
    for pair in pairs:
        print(f"k {pair.first.name} {pair.second.name} = {pair.k:+.5f} (M = {pair.mutual * 1e12:+.3f} pH)")

    Path(args.folder).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run-", dir=args.folder))
    print(f"run folders in {folder}")
    deck = folder / f"{Path(args.bench).stem}_coupled.sp"
    instance = block_instance(Path(args.bench).read_text())
    deck.write_text(coupled_deck(args.bench, k_lines(pairs, instance)))

    results = {}
    for name in names:
        corner = every[name]
        plain = ngspice.run(args.bench, args.netlist, includes, corner, {}, FIGURES,
                            folder / name / "plain").figures
        coupled = ngspice.run(deck, args.netlist, includes, corner, {}, FIGURES,
                              folder / name / "coupled").figures
        results[name] = coupled
        changes = ", ".join(f"{figure} {plain[figure]:.3f} -> {coupled[figure]:.3f}" for figure in FIGURES)
        print(f"{name}: {changes} dB")

    found = worst(results)
    print(f"coupled: s11_max_db = {found['s11_max_db']:.4f} s21_min_db = {found['s21_min_db']:.4f}")
    missed = misses(found, bounds)
    for line in missed:
        print(f"coupled: with the coupling {line}" + (" (open, listed)" if line.split()[0] in rows else ""))
    if failed := judge(missed, rows):
        print(f"coupled: {'; '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
