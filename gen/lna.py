#!/usr/bin/env python3
"""LNA schematic from the sized design, built with Hdl21 and ihp-hdl21."""

import argparse
import io
import math
import os
import re
import sys
import tempfile
import tomllib
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kiemat.pex import PexError, logical_lines  # noqa: E402
from kiemat.spiral import deck_d  # noqa: E402

PORTS = ("RFIN", "RFOUT", "VCC", "VSS")

# sized-file keys by device kind
LENGTH, COUNT, BENDS = "length", "count", "bends"
KEYS = {
    "npn13G2": {"nx": COUNT},
    "inductor2": {"w": LENGTH, "s": LENGTH, "d": LENGTH, "nr_r": COUNT},
    "cap_cmim": {"w": LENGTH, "l": LENGTH},
    "rppd": {"w": LENGTH, "l": LENGTH, "b": BENDS},
    "sg13_lv_nmos": {"w": LENGTH, "l": LENGTH, "ng": COUNT},
}

# netlist parameters in the order LVS and ngspice expect
PARAMETERS = {
    "npn13G2": ("Nx",),
    "inductor2": ("w", "s", "d", "nr_r"),
    "cap_cmim": ("w", "l", "m"),
    "rppd": ("w", "l", "b", "m"),
    "sg13_lv_nmos": ("w", "l", "ng", "m"),
}

# (group label, [(sized table, instance, kit device, nets)])
GROUPS = [
    ("cascode", [
        ("q1", "XQ1", "npn13G2", "mid base1 e1 VSS"),
        ("q2", "XQ2", "npn13G2", "out b2 mid VSS"),
        ("le", "XLE", "inductor2", "e1 VSS VSS"),
        ("cex", "XCEX", "cap_cmim", "e1 base1"),
        ("c_sn", "XCSN", "cap_cmim", "e1 sn"),
        ("r_sn", "XRSN", "rppd", "sn VSS VSS"),
    ]),
    ("input match", [
        ("cs", "XCS", "cap_cmim", "base1 RFIN"),
        ("lp", "XLP", "inductor2", "base1 vb1 VSS"),
        ("c1", "XC1", "cap_cmim", "vb1 VSS"),
    ]),
    ("load and output", [
        ("lc", "XLC", "inductor2", "VCC out VSS"),
        ("ct", "XCT", "cap_cmim", "out VSS"),
        ("r_l", "XRL", "rppd", "VCC out VSS"),
        ("cout", "XCOUT", "cap_cmim", "out RFOUT"),
    ]),
    ("Q1 bias", [
        ("r_ref", "XRREF", "rppd", "VCC ref VSS"),
        ("q3", "XQ3", "npn13G2", "ref ref VSS VSS"),
        ("r_b", "XRB", "rppd", "ref vb1 VSS"),
    ]),
    ("cascode bias", [
        ("r_m1", "XRM1", "rppd", "VCC m1d VSS"),
        ("m1", "XM1", "sg13_lv_nmos", "m1d m1d VSS VSS"),
        ("m2", "XM2", "sg13_lv_nmos", "m2d m1d VSS VSS"),
        ("q5", "XQ5", "npn13G2", "vcas vcas m2d VSS"),
        ("r_cas", "XRCAS", "rppd", "VCC vcas VSS"),
        ("c2", "XC2", "cap_cmim", "vcas VSS"),
        ("r_b2", "XRB2", "rppd", "vcas b2 VSS"),
    ]),
    ("supply decoupling, damped", [
        ("rdec", "XRDEC", "rppd", "VCC dec VSS"),
        ("cdec", "XCDEC", "cap_cmim", "dec VSS"),
    ]),
]

DEVICES = {table: device for _, group in GROUPS for table, _, device, _ in group}


class SizedError(Exception):
    pass


# sized file

def _decode_error_key(text, error):
    """Name the table and key on the line that tomllib refused."""
    found = re.search(r"line (\d+)", str(error))
    if not found:
        return None
    lines = text.splitlines()
    number = int(found.group(1))
    table = None
    for line in lines[:number]:
        header = re.match(r"\s*\[([^\]]*)\]?", line)
        if header:
            table = header.group(1).strip()
    line = lines[number - 1] if number <= len(lines) else ""
    key = re.match(r"\s*([A-Za-z0-9_\-]+)\s*=", line)
    if key and table:
        return f"{table}.{key.group(1)}"
    if key:
        return key.group(1)
    return table


def _value(name, kind, raw):
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise SizedError(f"{name} must be a number, not {raw!r}")
    if isinstance(raw, float) and not math.isfinite(raw):
        raise SizedError(f"{name} must be finite, not {raw!r}")
    if kind == LENGTH:
        if raw <= 0:
            raise SizedError(f"{name} must be positive, not {raw!r}")
        return Decimal(repr(raw))
    if not isinstance(raw, int):
        raise SizedError(f"{name} must be a whole number, not {raw!r}")
    least = 0 if kind == BENDS else 1
    if raw < least:
        raise SizedError(f"{name} must be at least {least}, not {raw!r}")
    return raw


def read_sized(path):
    """Sizes by table, lengths in um as Decimal. A table that is absent is a device left out.

    Spirals also get deck_d, the diameter the schematic carries so that LVS matches.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizedError(f"{path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        key = _decode_error_key(text, error)
        where = f"{key}: " if key else ""
        raise SizedError(f"{path}: {where}{error}") from None

    sizes = {}
    for table, entry in data.items():
        if table not in DEVICES:
            raise SizedError(f"{path}: {table} is not a device of the LNA")
        if not isinstance(entry, dict):
            raise SizedError(f"{path}: {table} must be a table")
        keys = KEYS[DEVICES[table]]
        for key in entry:
            if key not in keys:
                raise SizedError(f"{path}: {table}.{key} is not a parameter of {DEVICES[table]}")
        values = {}
        for key, kind in keys.items():
            name = f"{table}.{key}"
            if key not in entry:
                raise SizedError(f"{path}: {name} is missing")
            try:
                values[key] = _value(name, kind, entry[key])
            except SizedError as error:
                raise SizedError(f"{path}: {error}") from None
        if DEVICES[table] == "inductor2":
            try:
                diameter = deck_d(
                    float(values["w"]), float(values["s"]), float(values["d"]), values["nr_r"])
            except ValueError as error:
                raise SizedError(f"{path}: {table}.d: {error}") from None
            values["deck_d"] = Decimal(repr(round(diameter, 6)))
        sizes[table] = values
    if not sizes:
        raise SizedError(f"{path}: no device tables")
    return sizes


# SPICE numbers

def spice_um(value):
    """Length in um as the shortest exact SPICE number (8u, 2.1u, 0.5u)."""
    return format(Decimal(value).normalize(), "f") + "u"


def header(generator, sized):
    sized = Path(sized).resolve()
    shown = sized.relative_to(ROOT) if sized.is_relative_to(ROOT) else sized
    return f"* Generated by {generator} from {shown}; do not edit."


def write_atomic(path, text):
    """Write through a temporary file so that a failed run leaves no partial netlist."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


# Hdl21 module

def build(sizes):
    import hdl21 as h
    from ihp_hdl21 import IhpCapParams, IhpHbtParams, IhpMosParams, IhpResParams
    from ihp_hdl21.primitives import CAP_CMIM, LV_NMOS, NPN13G2, RPPD

    @h.paramclass
    class SpiralParams:
        w = h.Param(dtype=h.Scalar, desc="Trace width")
        s = h.Param(dtype=h.Scalar, desc="Trace spacing")
        d = h.Param(dtype=h.Scalar, desc="Inner diameter as the LVS deck reports it")
        nr_r = h.Param(dtype=h.Scalar, desc="Turns")

    inductor2 = h.ExternalModule(
        name="inductor2",
        port_list=[h.Port(name="p"), h.Port(name="m"), h.Port(name="sub")],
        paramtype=SpiralParams,
    )

    def micro(value):
        return h.Prefixed(number=value, prefix=h.Prefix.MICRO)

    def call(device, values):
        if device == "npn13G2":
            return NPN13G2(IhpHbtParams(Nx=values["nx"])), ("c", "b", "e", "bn")
        if device == "inductor2":
            params = SpiralParams(
                w=micro(values["w"]), s=micro(values["s"]),
                d=micro(values["deck_d"]), nr_r=values["nr_r"],
            )
            return inductor2(params), ("p", "m", "sub")
        if device == "cap_cmim":
            return CAP_CMIM(IhpCapParams(w=micro(values["w"]), l=micro(values["l"]), m=1)), ("p", "n")
        if device == "rppd":
            return RPPD(IhpResParams(w=micro(values["w"]), l=micro(values["l"]), m=1)), ("p", "n", "b")
        params = IhpMosParams(w=micro(values["w"]), l=micro(values["l"]), ng=values["ng"], m=1)
        return LV_NMOS(params), ("d", "g", "s", "b")

    module = h.Module(name="lna")
    for port in PORTS:
        module.add(h.Port(), name=port)

    def net(name):
        if not hasattr(module, name):
            module.add(h.Signal(), name=name)
        return getattr(module, name)

    for _, group in GROUPS:
        for table, instance, device, nets in group:
            if table not in sizes:
                continue
            external, terminals = call(device, sizes[table])
            connections = {terminal: net(name) for terminal, name in zip(terminals, nets.split())}
            module.add(external(**connections), name=instance[1:])
    return module


# Hdl21 netlist to the contract forms

def parse_number(text):
    """SPICE number as Decimal in SI units."""
    scale = {"": 0, "t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)", text)
    if not found or found.group(2).lower() not in scale:
        raise ValueError(f"not a SPICE number: {text!r}")
    return Decimal(found.group(1)).scaleb(scale[found.group(2).lower()])


def rewrite(raw, sizes, first_line):
    """Bring Hdl21's netlist into the forms that LVS and the benches read.

    vlsirtools puts a lower-case x before every instance name, quotes every value and
    gives npn13G2 Ny and m as well. ihp-hdl21's rppd has no bend count, so we add b
    from the sized file. Any other difference from the expected card is an error.
    """
    try:
        cards = [line for _, line in logical_lines(raw)]
    except PexError as error:
        raise ValueError(str(error)) from None
    if not cards or cards[0].split() != [".SUBCKT", "lna", *PORTS]:
        raise ValueError(f"unexpected subcircuit card: {cards[:1]}")
    if cards[-1].upper() != ".ENDS":
        raise ValueError(f"unexpected last card: {cards[-1]!r}")

    emitted = {}
    for card in cards[1:-1]:
        fields = card.split()
        if not fields[0].startswith("x"):
            raise ValueError(f"unexpected card: {card!r}")
        emitted[fields[0][1:]] = fields[1:]

    lines = [first_line, f".subckt lna {' '.join(PORTS)}"]
    for label, group in GROUPS:
        present = [entry for entry in group if entry[0] in sizes]
        if present:
            lines.append(f"* {label}")
        for table, instance, device, nets in present:
            fields = emitted.pop(instance[1:], None)
            if fields is None:
                raise ValueError(f"Hdl21 left out {instance}")
            count = len(nets.split())
            card_nets, model, assignments = fields[:count], fields[count:count + 1], fields[count + 1:]
            if " ".join(card_nets) != nets or model != [device]:
                raise ValueError(f"{instance}: unexpected nets or model: {' '.join(fields)}")

            params = {}
            for assignment in assignments:
                key, _, value = assignment.partition("=")
                params[key] = value.strip("'\"")
            if device == "npn13G2":
                for extra in ("Ny", "m"):
                    if params.pop(extra, "1") != "1":
                        raise ValueError(f"{instance}: {extra} is not 1")
            if device == "rppd":
                params["b"] = str(sizes[table]["b"])
            if set(params) != set(PARAMETERS[device]):
                raise ValueError(f"{instance}: unexpected parameters {sorted(params)}")

            text = []
            for key in PARAMETERS[device]:
                value = parse_number(params[key])
                if key in ("w", "l", "s", "d"):
                    text.append(f"{key}={spice_um(value.scaleb(6))}")
                else:
                    if value != value.to_integral_value():
                        raise ValueError(f"{instance}: {key} is not a whole number: {params[key]}")
                    text.append(f"{key}={int(value)}")
            lines.append(f"{instance} {nets} {device} {' '.join(text)}")
    if emitted:
        raise ValueError(f"Hdl21 emitted instances we did not ask for: {sorted(emitted)}")
    lines.append(".ends lna")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sized", nargs="?", default=ROOT / "design/lna.sized.toml")
    parser.add_argument("-o", "--output", default=ROOT / "cells/lna.spice")
    parser.add_argument("--raw", help="also write Hdl21's own netlist to this file")
    options = parser.parse_args()

    try:
        sizes = read_sized(options.sized)
    except SizedError as error:
        sys.exit(f"gen/lna.py: {error}")

    import hdl21 as h

    raw = io.StringIO()
    h.netlist(build(sizes), raw, fmt="spice")
    if options.raw:
        Path(options.raw).write_text(raw.getvalue())
    try:
        text = rewrite(raw.getvalue(), sizes, header("gen/lna.py", options.sized))
    except ValueError as error:
        sys.exit(f"gen/lna.py: Hdl21 netlist: {error}")
    write_atomic(options.output, text)


if __name__ == "__main__":
    main()
