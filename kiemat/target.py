"""The sizing target, design/lna.toml: band, source, supply and current budget, the input HBT's bias, area weight."""

import dataclasses
import math
import tomllib
from pathlib import Path

# table -> key -> (kind, least, greatest); an integer key must be whole
KEYS = {
    "band": {"low_ghz": (float, 0.1, 100.0), "high_ghz": (float, 0.1, 100.0)},
    "source": {"ohm": (float, 1.0, 1000.0)},
    "supply": {"vdd": (float, 0.5, 5.0), "budget_ma": (float, 0.01, 100.0)},
    "input": {"nx": (int, 1, 10), "ic_ma": (float, 0.01, 50.0), "vce": (float, 0.1, 3.0)},
    "area": {"weight": (float, 0.0, 1e6)},
}


class TargetError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Target:
    low_hz: float
    high_hz: float
    source_ohm: float
    vdd: float
    budget_a: float
    nx: int
    ic: float
    vce: float
    area_weight: float

    @property
    def centre_hz(self):
        return (self.low_hz + self.high_hz) / 2


def _value(table, key, raw, kind, least, greatest):
    name = f"{table}.{key}"
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise TargetError(f"{name} = {raw!r} is not a number")
    if kind is int and raw != int(raw):
        raise TargetError(f"{name} = {raw!r} must be a whole number")
    if not math.isfinite(raw) or not least <= raw <= greatest:
        raise TargetError(f"{name} = {raw!r} is outside {least:g} to {greatest:g}")
    return kind(raw)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TargetError(f"no target at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TargetError(f"{path}: {error}") from None
    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        raise TargetError(f"{path}: unknown table {unknown[0]}")
    values = {}
    for table, keys in KEYS.items():
        entry = data.get(table)
        if not isinstance(entry, dict):
            raise TargetError(f"{path}: no table {table}")
        extra = sorted(set(entry) - set(keys))
        if extra:
            raise TargetError(f"{path}: unknown key {table}.{extra[0]}")
        for key, rule in keys.items():
            if key not in entry:
                raise TargetError(f"{path}: no {table}.{key}")
            values[(table, key)] = _value(table, key, entry[key], *rule)
    if values[("band", "low_ghz")] >= values[("band", "high_ghz")]:
        raise TargetError(f"{path}: band.low_ghz must be under band.high_ghz")
    if values[("input", "ic_ma")] > values[("supply", "budget_ma")]:
        raise TargetError(f"{path}: input.ic_ma is over supply.budget_ma")
    return Target(values[("band", "low_ghz")] * 1e9, values[("band", "high_ghz")] * 1e9, values[("source", "ohm")],
                  values[("supply", "vdd")], values[("supply", "budget_ma")] * 1e-3, values[("input", "nx")],
                  values[("input", "ic_ma")] * 1e-3, values[("input", "vce")], values[("area", "weight")])
