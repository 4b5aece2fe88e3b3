"""Worked example: the paper's transistor through both routes, printed beside the paper's own figures."""

import argparse
import dataclasses
import json
import math
import sys
import tomllib
from pathlib import Path

from kiemat import ngspice, noise, shaeffer

FIXTURE = ngspice.ROOT / "tests" / "fixtures" / "paper_table2.toml"

# The paper states no rb. Both routes take 10 ohm at multiplier 10, the value the two-port route was first run with.
RB = 10.0
MULTIPLIER = 10
SOURCE = 50.0

# the device at 290 K, so rb's noise is referred to the source's own temperature
TEMP = 16.85

KEYS = {
    "transistor": ("ic", "gm", "cmu", "cpi", "beta_dc", "gpi"),
    "design": ("freq",),
    "twoport": ("le", "cex"),
    "table3": ("le", "cex", "lp", "cs"),
    "shaeffer": ("cex", "m", "le", "lb"),
    "table4": ("le", "cex", "lb", "m"),
}


class ExampleError(Exception):
    pass


def load(path=FIXTURE):
    """The paper's figures from the fixture as {table: {key: value}}, every one a number above zero."""
    path = Path(path)
    if not path.is_file():
        raise ExampleError(f"no fixture at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ExampleError(f"{path}: {error}") from None
    paper = {}
    for table, keys in KEYS.items():
        entry = data.get(table)
        if not isinstance(entry, dict):
            raise ExampleError(f"{path}: no table [{table}]")
        paper[table] = {}
        for key in keys:
            if key not in entry:
                raise ExampleError(f"{path}: no {table}.{key}")
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ExampleError(f"{path}: {table}.{key} = {value!r} is not a number above zero")
            paper[table][key] = float(value)
    return paper


@dataclasses.dataclass(frozen=True)
class Row:
    route: str
    figure: str
    unit: str
    scale: float
    kiemat: float
    text: float = None
    text_where: str = ""
    table: float = None
    table_where: str = ""

    def figures(self):
        def scaled(value):
            return None if value is None else value / self.scale

        return {"route": self.route, "figure": self.figure, "unit": self.unit, "kiemat": scaled(self.kiemat),
                "paper_text": scaled(self.text), "text_where": self.text_where, "paper_table": scaled(self.table),
                "table_where": self.table_where}


@dataclasses.dataclass(frozen=True)
class Example:
    rb: float
    freq: float
    twoport: noise.Optimum
    cs: float
    lp: float
    shaeffer: shaeffer.Optimum
    rows: list


def run(paper, rb=RB):
    """Both routes on the Table 2 transistor at the paper's frequency, with rb (ohm) at multiplier 10."""
    part, freq = paper["transistor"], paper["design"]["freq"]

    # two-port route
    transistor = noise.Transistor(gm=part["gm"], gpi=part["gpi"], cpi=part["cpi"], cmu=part["cmu"], rb=rb, re=0.0,
                                  ic=part["ic"], ib=part["ic"] / part["beta_dc"], temp=TEMP)
    two = noise.optimum(transistor, freq)
    cs, lp = noise.input_match(two.yin, freq, SOURCE)

    # Shaeffer route, m continuous
    unit = shaeffer.Unit.split(part["cpi"], part["cmu"], rb, part["gm"], part["beta_dc"], MULTIPLIER)
    best = shaeffer.optimum(unit, freq, SOURCE)

    twoport_text, table3 = paper["twoport"], paper["table3"]
    shaeffer_text, table4 = paper["shaeffer"], paper["table4"]
    rows = [
        Row("two-port", "Cex", "pF", 1e-12, two.cex, twoport_text["cex"], "4.1", table3["cex"], "Table 3"),
        Row("two-port", "Le", "nH", 1e-9, two.le, twoport_text["le"], "4.1", table3["le"], "Table 3"),
        Row("two-port", "Cs", "pF", 1e-12, cs, None, "", table3["cs"], "Table 3"),
        Row("two-port", "Lp", "nH", 1e-9, lp, None, "", table3["lp"], "Table 3"),
        Row("two-port", "Fmin", "dB", 1, two.noise.fmin_db),
        Row("Shaeffer", "Cex", "pF", 1e-12, best.cex, shaeffer_text["cex"], "4.2", table4["cex"], "Table 4"),
        Row("Shaeffer", "m", "", 1, best.m, shaeffer_text["m"], "4.2", table4["m"], "Table 4"),
        Row("Shaeffer", "Le", "nH", 1e-9, best.le, shaeffer_text["le"], "4.2", table4["le"], "Table 4"),
        Row("Shaeffer", "Lb", "nH", 1e-9, best.lb, shaeffer_text["lb"], "4.2", table4["lb"], "Table 4"),
        Row("Shaeffer", "NF", "dB", 1, best.nf_db),
    ]
    return Example(rb, freq, two, cs, lp, best, rows)


def table(example):
    def cell(value, unit, where):
        if value is None:
            return ""
        text = f"{value:.3g} {unit}".strip()
        return f"{text} ({where})" if where else text

    lines = ["| route | figure | kiemat | paper, Section | paper, Table (ideal inductors) |",
             "|---|---|---|---|---|"]
    for row in example.rows:
        figures = row.figures()
        ours = f"{figures['kiemat']:.3f} {row.unit}".strip()
        lines.append(f"| {row.route} | {row.figure} | {ours} | {cell(figures['paper_text'], row.unit, row.text_where)} "
                     f"| {cell(figures['paper_table'], row.unit, row.table_where)} |")
    return "\n".join(lines)


def heading(example):
    best = example.shaeffer
    return (f"The paper's transistor (Table 2, multiplier {MULTIPLIER}) at {example.freq / 1e9:g} GHz "
            f"from {SOURCE:g} ohm.\n"
            f"The paper gives no rb. Both routes assume {example.rb:g} ohm at multiplier {MULTIPLIER}, which is "
            f"rb0 = {best.rb0:g} ohm per unit in Eq. 19 and {best.rb:.2f} ohm at m = {best.m:.2f}.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat example", description=__doc__.splitlines()[0])
    parser.add_argument("--fixture", default=str(FIXTURE), help="the paper's figures (default: %(default)s)")
    parser.add_argument("--rb", type=float, default=RB, help="assumed rb at multiplier 10, ohm (default: %(default)s)")
    parser.add_argument("--json", metavar="FILE", help="write the figures to FILE")
    args = parser.parse_args(argv)
    try:
        example = run(load(args.fixture), args.rb)
    except (ExampleError, noise.EngineError, shaeffer.ShaefferError) as error:
        print(f"kiemat example: {error}", file=sys.stderr)
        return 1

    print(heading(example))
    print(table(example))
    if args.json:
        output = Path(args.json)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(json.dumps({
            "fixture": args.fixture, "freq_hz": example.freq, "source_ohm": SOURCE, "rb_ohm": example.rb,
            "multiplier": MULTIPLIER,
            "twoport": {"fmin_db": example.twoport.noise.fmin_db, "cex_pf": example.twoport.cex * 1e12,
                        "le_nh": example.twoport.le * 1e9, "cs_pf": example.cs * 1e12, "lp_nh": example.lp * 1e9},
            "shaeffer": example.shaeffer.figures(),
            "rows": [row.figures() for row in example.rows]}, indent=1) + "\n")
    return 0
