"""Small-signal figures of one npn13G2 at a collector current and voltage, per corner, from ngspice .op runs."""

import argparse
import ast
import dataclasses
import math
import numbers
import operator
import re
import sys
import tempfile
from pathlib import Path

from scipy import optimize

from kiemat import ngspice

CARD = "sg13g2_hbt_mod.lib"
SUBCKT = "npn13G2"
INSTANCE = "q.x1.qnpn13g2"
CSV = ngspice.ROOT / "build" / "devices" / "npn13G2.csv"

TOLERANCE = 1e-3
SEARCH_STEPS = 40
# The base current is searched between beta = 1e5 and beta = 10. At VCE = 0.45 V a deeply saturated
# npn13G2 gives less Ic for more IB (Nx = 1 peaks near 5 mA at IB = 1 mA), so a bracket reaching down to
# beta = 1 could hold a second root on that falling branch.
LEAST_BETA, GREATEST_BETA = 10.0, 1e5

OPERATING_POINT = ("ic", "ib", "gm", "gpi", "cbe", "cbex", "cbc", "cbcx", "cbep")
FIGURES = OPERATING_POINT + ("vbe", "vce", "rise")
POSITIVE = ("ic", "ib", "gm", "gpi", "cbe", "cbc", "cbep")


class DeviceError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    """SI units, temp in C (the corner's). cpi and cmu hold the card's CBEO and CBCO, which the operating point
    leaves out. rb (rbx + rbi) and re are the card's values at the device's own temperature, self-heating included,
    with rbi not modulated by the base charge."""

    corner: str
    nx: int
    temp: float
    ic: float
    ib: float
    vbe: float
    vce: float
    gm: float
    gpi: float
    cpi: float
    cmu: float
    beta: float
    rb: float
    re: float

    @property
    def ft(self):
        return self.gm / (2 * math.pi * (self.cpi + self.cmu))


# model card

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names):
    """A card expression such as '7.13E+00*(4/Nx)**1*vbic_re', with SPICE names case-blind."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise DeviceError(f"card expression {text!r} reads {node.id!r}, which is not defined")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise DeviceError(f"card expression {text!r} is beyond this reader")

    try:
        return walk(ast.parse(text.strip().strip("'\"{}").lower(), mode="eval"))
    except (SyntaxError, ZeroDivisionError, OverflowError) as error:
        raise DeviceError(f"card expression {text!r}: {error}") from error


def statements(text):
    """SPICE lines with their '+' continuations joined, comments dropped."""
    joined = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def pairs(text):
    return [(name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)", text)]


def hbt_section(corner):
    for line in corner.libraries():
        found = re.match(r"(?i)^\.lib\s+(\S*cornerHBT\.lib)\s+(\S+)", line)
        if found:
            return Path(found[1]), found[2]
    raise DeviceError(f"corner {corner.name} loads no cornerHBT.lib section")


def corner_factors(corner):
    """The .param values and the model library of the corner's cornerHBT.lib section."""
    path, section = hbt_section(corner)
    text = path.read_text(encoding="latin-1")
    found = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\b", text)
    if not found:
        raise DeviceError(f"{path} has no section {section}")
    factors, includes = {}, []
    for line in statements(found[1]):
        if line.lower().startswith(".param"):
            factors.update((name, evaluate(value, factors)) for name, value in pairs(line[6:]))
        elif line.lower().startswith(".include"):
            includes.append(path.parent / line.split()[1].strip("'\""))
    if [include.name for include in includes] != [CARD]:
        raise DeviceError(f"section {section} of {path} includes {[str(item) for item in includes]}, not {CARD}")
    return factors, includes[0]


def card(nx, corner):
    """The npn13G2 model parameters, by lower-case name, evaluated at Nx and the corner's HBT factors.
    A parameter that reads a name the card leaves open (temper) is left out."""
    factors, library = corner_factors(corner)
    text = library.read_text(encoding="latin-1")
    found = re.search(rf"(?ims)^\.subckt\s+{SUBCKT}\s+(.*?)^\.ends\s+{SUBCKT}\b", text)
    if not found:
        raise DeviceError(f"{library} has no subckt {SUBCKT}")
    lines = statements(found[1])
    pins = lines[0].split()
    if [pin.lower() for pin in pins] != ["c", "b", "e", "bn"]:
        raise DeviceError(f"{SUBCKT} in {library} has pins {pins}, not c b e bn")

    names = {**factors, "nx": float(nx)}
    for line in lines[1:]:
        if line.lower().startswith(".param"):
            names.update((name, evaluate(value, names)) for name, value in pairs(line[6:]) if name != "nx")

    model = [line for line in lines if re.match(r"(?i)^\.model\s+\S+\s+npn\b", line)]
    if len(model) != 1:
        raise DeviceError(f"{SUBCKT} in {library} holds {len(model)} npn models, not one")
    parameters = {}
    for name, value in pairs(model[0]):
        try:
            parameters[name] = evaluate(value, names)
        except DeviceError:
            if "temper" not in value.lower():
                raise
    return parameters


def resistances(parameters, temp):
    """rbx + rbi and re at temp (C), mapped from tnom as ngspice maps them."""
    # ngspice 45 applies the card's xrb to rbx only and leaves rbi at its tnom value. Runs of a copy of
    # the card at 0, 27 and 85 C show it: rbx follows (T/tnom)^xrb, rbi moves only with an explicit xrbi.
    try:
        ratio = (temp + 273.15) / (parameters["tnom"] + 273.15)
        base = (parameters["rbx"] * ratio ** parameters.get("xrbx", parameters.get("xrb", 0.0))
                + parameters["rbi"] * ratio ** parameters.get("xrbi", 0.0))
        emitter = parameters["re"] * ratio ** parameters.get("xre", 0.0)
    except KeyError as missing:
        raise DeviceError(f"the {SUBCKT} card has no {missing.args[0]}") from None
    return base, emitter


# runs

def lookup(corner):
    if isinstance(corner, ngspice.Corner):
        return corner
    known = ngspice.corners()
    if corner not in known:
        raise DeviceError(f"corner {corner!r} is not in the limits file ({', '.join(known)})")
    return known[corner]


def deck(nx, ib, vce, corner, control, extra=()):
    """One npn13G2, emitter and substrate to ground, collector held at vce, base fed ib (A)."""
    lines = [f"npn13G2 Nx={nx} at {corner.name}", *corner.libraries(), f".temp {corner.temp:g}",
             f"X1 c b 0 0 {SUBCKT} Nx={nx}",
             f"Vc c 0 {float(vce)!r}",
             f"Ib 0 b {float(ib)!r}",
             *extra,
             ".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point():
    lines = ["op"]
    lines += [f"let {name} = @{INSTANCE}[{name}]" for name in OPERATING_POINT]
    lines += ["let vbe = v(b)", "let vce = v(c)", "let rise = v(x1.t)", "print " + " ".join(FIGURES)]
    return lines


def run(nx, ib, vce, corner, folder):
    try:
        figures = ngspice.execute(deck(nx, ib, vce, corner, operating_point()), folder, corner.temp, FIGURES).figures
    except (ngspice.SimulationError, OSError) as error:
        raise DeviceError(f"{corner.name}, Nx={nx}, IB={ib:.4g} A: {error}") from error
    if bad := [name for name in POSITIVE if not figures[name] > 0]:
        raise DeviceError(f"{corner.name}, Nx={nx}, IB={ib:.4g} A: {', '.join(bad)} not above zero; see {folder}")
    return figures


def within(reached, wanted):
    return abs(reached / wanted - 1) <= TOLERANCE


def run_root(folder, stem):
    root = Path(folder) if folder is not None else ngspice.RUNS
    root.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{stem}-", dir=root))


def characterise(nx, ic, vce, corner, folder=None):
    """The npn13G2 with Nx emitters at collector current ic (A) and vce (V), from ngspice .op runs at a corner.
    The base current is found by brentq on log IB, one run folder per run."""
    corner = lookup(corner)
    if isinstance(nx, bool) or not isinstance(nx, numbers.Integral) or not 1 <= nx <= 10:
        raise DeviceError(f"Nx={nx!r}: the card holds for whole numbers 1 to 10")
    nx, ic, vce = int(nx), float(ic), float(vce)
    if not (0 < ic < math.inf and 0 < vce < math.inf):
        raise DeviceError(f"Ic={ic!r} A and VCE={vce!r} V must be finite and above zero")
    parameters = card(nx, corner)
    root = run_root(folder, f"npn13G2-nx{nx}-{corner.name}")

    found = {}

    def error(logarithm):
        if logarithm not in found:
            path = root / f"run{len(found):02d}"
            path.mkdir()
            found[logarithm] = run(nx, math.exp(logarithm), vce, corner, path)
        return math.log(found[logarithm]["ic"] / ic)

    # bracket
    low, high = math.log(ic / GREATEST_BETA), math.log(ic / LEAST_BETA)
    if error(low) > 0:
        raise DeviceError(f"{corner.name}: Ic at IB={ic / GREATEST_BETA:.3g} A is already above {ic:.4g} A; see {root}")
    if error(high) < 0:
        reached = found[high]["ic"]
        raise DeviceError(f"{corner.name}: {ic:.4g} A is out of reach at VCE={vce} V, IB={ic / LEAST_BETA:.3g} A "
                          f"gives {reached:.4g} A; see {root}")

    # search
    try:
        logarithm = optimize.brentq(error, low, high, xtol=1e-4, maxiter=SEARCH_STEPS)
    except RuntimeError as failed:
        raise DeviceError(f"{corner.name}: no IB for Ic={ic:.4g} A in {SEARCH_STEPS} steps; see {root}") from failed
    if logarithm not in found:
        error(logarithm)
    figures = found[logarithm]
    if not within(figures["ic"], ic):
        raise DeviceError(f"{corner.name}: the search ended at Ic={figures['ic']:.6g} A, not within "
                          f"{TOLERANCE:.1%} of {ic:.6g} A; see {root}")

    # the card's resistances at the device's own temperature, its self-heating included
    base, emitter = resistances(parameters, corner.temp + figures["rise"])
    try:
        overlap_be, overlap_bc = parameters["cbeo"], parameters["cbco"]
    except KeyError as missing:
        raise DeviceError(f"the {SUBCKT} card has no {missing.args[0]}") from None
    return Device(
        corner=corner.name, nx=nx, temp=corner.temp, ic=figures["ic"], ib=figures["ib"],
        vbe=figures["vbe"], vce=figures["vce"], gm=figures["gm"], gpi=figures["gpi"],
        cpi=figures["cbe"] + figures["cbex"] + overlap_be,
        cmu=figures["cbc"] + figures["cbcx"] + figures["cbep"] + overlap_bc,
        beta=figures["gm"] / figures["gpi"], rb=base, re=emitter)


def characterise_all(nx, ic, vce, corners=None, folder=None):
    """Every corner of the limits file, or those named, as {name: Device}."""
    known = ngspice.corners()
    names = list(known) if corners is None else list(corners)
    if not names:
        raise DeviceError("no corner to characterise")
    if missing := [name for name in names if name not in known]:
        raise DeviceError(f"corner {missing[0]!r} is not in the limits file ({', '.join(known)})")
    return {name: characterise(nx, ic, vce, known[name], folder) for name in names}


# table and CSV

COLUMNS = [
    ("corner", "corner", None, "", "corner"),
    ("temp_c", "T C", 1, ".0f", "temp"),
    ("ic_a", "Ic mA", 1e-3, ".4f", "ic"),
    ("ib_a", "IB uA", 1e-6, ".4f", "ib"),
    ("vbe_v", "VBE V", 1, ".4f", "vbe"),
    ("vce_v", "VCE V", 1, ".3f", "vce"),
    ("gm_s", "gm mS", 1e-3, ".2f", "gm"),
    ("gpi_s", "gpi uS", 1e-6, ".2f", "gpi"),
    ("cpi_f", "Cpi fF", 1e-15, ".2f", "cpi"),
    ("cmu_f", "Cmu fF", 1e-15, ".2f", "cmu"),
    ("beta", "beta", 1, ".0f", "beta"),
    ("rb_ohm", "rb ohm", 1, ".2f", "rb"),
    ("re_ohm", "re ohm", 1, ".3f", "re"),
    ("ft_hz", "fT GHz", 1e9, ".1f", "ft"),
]


def table(devices):
    rows = [[title for _, title, _, _, _ in COLUMNS]]
    for device in devices.values():
        rows.append([getattr(device, name) if scale is None else format(getattr(device, name) / scale, style)
                     for _, _, scale, style, name in COLUMNS])
    widths = [max(len(row[column]) for row in rows) for column in range(len(COLUMNS))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows)


def csv_text(devices, command):
    lines = [f"# generated by {command}; do not edit", ",".join(key for key, _, _, _, _ in COLUMNS)]
    for device in devices.values():
        lines.append(",".join(str(getattr(device, name)) if scale is None else f"{getattr(device, name):.10g}"
                              for _, _, scale, _, name in COLUMNS))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat.devices",
                                     description="npn13G2 small-signal figures at every corner of the limits file.")
    parser.add_argument("--nx", type=int, required=True)
    parser.add_argument("--ic", type=float, required=True, help="collector current, A")
    parser.add_argument("--vce", type=float, required=True, help="collector-emitter voltage, V")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default every one)")
    parser.add_argument("-o", "--output", type=Path, default=CSV)
    args = parser.parse_args(argv)

    try:
        devices = characterise_all(args.nx, args.ic, args.vce, args.corner)
    except DeviceError as error:
        print(f"kiemat.devices: {error}", file=sys.stderr)
        return 1

    print(f"npn13G2 Nx={args.nx} at Ic={args.ic:g} A, VCE={args.vce:g} V")
    print(table(devices))
    command = f"python -m kiemat.devices --nx {args.nx} --ic {args.ic!r} --vce {args.vce!r}"
    command += "".join(f" --corner {name}" for name in args.corner or ())
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(csv_text(devices, command))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
