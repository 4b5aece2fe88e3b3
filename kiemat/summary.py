"""The block's figures at each corner, from the values.csv of signoff sim."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]

# row of values.csv, heading, unit, decimals, and the worst end
FIGURES = (
    ("nf_db", "NF", "dB", 2, max),
    ("s21_min_db", "least S21", "dB", 2, min),
    ("s11_max_db", "greatest S11", "dB", 2, max),
    ("idd_ma", "Idd", "mA", 3, max),
)

SP_BENCH = Path(__file__).resolve().parent.parent / "benches" / "sp.sp"


class SummaryError(Exception):
    pass


def bench_leads(deck):
    """The package leads of a bench deck, from its .param line."""
    for line in deck.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            leads = dict(word.partition("=")[::2] for word in words[1:])
            if {"lvss", "lvcc"} <= leads.keys():
                return {"lvss": leads["lvss"], "lvcc": leads["lvcc"]}
    raise SummaryError(f"{deck}: no .param line with lvss and lvcc")


# The sp bench's own .param values. A row without an 'at' is run at these, and where the figure
# is swept over the leads, the row at exactly these is taken.
NOMINAL = bench_leads(SP_BENCH)

NETLISTS = {"layout": "the extracted netlist", "schematic": "the schematic"}


def corners_of(limits):
    try:
        with open(limits, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise SummaryError(f"{limits}: cannot read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SummaryError(f"{limits}: not TOML: {error}") from None
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise SummaryError(f"{limits}: no [[corner]] with a name")
    return names


def _where(path, number, text, corners):
    words = text.split()
    if not words or words[0] not in corners:
        raise SummaryError(f"{path}:{number}: no corner of the specification in {text!r}")
    params = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not (name and equals and value) or name in params:
            raise SummaryError(f"{path}:{number}: garbled condition {word!r} in {text!r}")
        params[name] = value
    return words[0], params


def read_values(path, corners):
    """Each figure's value and netlist at each corner: {(row, corner): (value, netlist)}."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise SummaryError(f"{path}: first line is not {','.join(HEADER)}")

    units = {figure[0]: figure[2] for figure in FIGURES}
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise SummaryError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SummaryError(f"{path}:{number}: value {fields[2]!r} is not a number")
        if row not in units:
            continue
        if unit != units[row]:
            raise SummaryError(f"{path}:{number}: {row} in {unit!r}, not {units[row]}")
        if netlist not in NETLISTS:
            raise SummaryError(f"{path}:{number}: unknown netlist {netlist!r}")
        corner, params = _where(path, number, where, corners)
        found.setdefault((row, corner), []).append((params, value, netlist, number))

    chosen = {}
    for row, *_ in FIGURES:
        for corner in corners:
            entries = found.get((row, corner), [])
            plain = [entry for entry in entries if not entry[0]]
            nominal = [entry for entry in entries if entry[0] == NOMINAL]
            picked = plain or nominal
            if not picked:
                raise SummaryError(f"{path}: no {row} at {corner}"
                                   + " with the nominal package" * bool(entries))
            if len(picked) > 1:
                raise SummaryError(f"{path}: {row} at {corner} on lines "
                                   + ", ".join(str(entry[3]) for entry in picked))
            chosen[row, corner] = picked[0][1:3]
    return chosen


def worst(values, corners, pick):
    """The corner of the worst value; the first in the specification's order on a tie."""
    return pick(corners, key=lambda corner: values[corner])


def table(chosen, corners):
    netlists = {netlist for _, netlist in chosen.values()}
    if len(netlists) != 1:
        raise SummaryError("figures from both the schematic and the extracted netlist")
    netlist = netlists.pop()

    headings = ["corner"] + [f"{heading} ({unit})" for _, heading, unit, _, _ in FIGURES]
    body = []
    for corner in corners:
        body.append([corner] + [f"{chosen[row, corner][0]:.{decimals}f}"
                                for row, _, _, decimals, _ in FIGURES])
    worst_values, worst_corners = ["worst"], ["at"]
    for row, _, _, decimals, pick in FIGURES:
        values = {corner: chosen[row, corner][0] for corner in corners}
        corner = worst(values, corners, pick)
        worst_values.append(f"{values[corner]:.{decimals}f}")
        worst_corners.append(corner)
    body += [worst_values, worst_corners]

    widths = [max(len(line[column]) for line in [headings] + body) for column in range(len(headings))]
    leads = " ".join(f"{name}={value}" for name, value in NOMINAL.items())
    lines = [f"{len(corners)} corners on {NETLISTS[netlist]}; S21 and S11 with the sp bench's own "
             f"package leads ({leads})", ""]
    for line in [headings] + body:
        lines.append("  ".join([line[0].ljust(widths[0])]
                               + [cell.rjust(width) for cell, width in zip(line[1:], widths[1:])]))
    return netlist, "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat.summary", description=__doc__.splitlines()[0])
    parser.add_argument("values", metavar="VALUES_CSV")
    parser.add_argument("--limits", default="signoff/lna.limits.toml",
                        help="the specification whose corners must all be there")
    parser.add_argument("--netlist", choices=sorted(NETLISTS),
                        help="stop unless every figure is from this netlist")
    args = parser.parse_args(argv)

    report = Path(args.values).with_name("table.md")
    try:
        corners = corners_of(args.limits)
        netlist, text = table(read_values(args.values, corners), corners)
        if args.netlist and netlist != args.netlist:
            raise SummaryError(f"{args.values}: figures from {NETLISTS[netlist]}, not {NETLISTS[args.netlist]}")
        if not report.is_file():
            raise SummaryError(f"{report}: missing beside {args.values}")
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 2

    print(text)
    print(f"\nFull report, every row with its limit: {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
