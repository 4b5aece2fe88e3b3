"""Batch ngspice runs of a deck at one of the kit's corners, assembled the way signoff assembles a bench."""

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
RUNS = ROOT / "build" / "ngspice"

PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
KIT_LINE = re.compile(r"(?i)^\.(lib|inc\w*)\s+['\"]?\S*(libs\.tech/|corner(MOS[lh]v|RES|CAP|HBT|DIO)\.lib|sg13g2_\w+\.lib)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"^Warning from checkvalid|^Warning: (upper|lower) limit|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit|^\s*\.?meas\w*\s+\w+\s+\S+.*failed!"
)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    """Process tt, ss or ff. hbt, res and cap follow the process (typ, wcs, bcs) unless given."""

    name: str = "typ_27"
    process: str = "tt"
    temp: float = 27.0
    vdd: float = 1.5
    hbt: str = ""
    res: str = ""
    cap: str = ""
    params: tuple = ()

    def libraries(self):
        if self.process not in PASSIVES:
            raise SimulationError(f"corner {self.name}: process {self.process!r} is not one of tt, ss, ff")
        passive = PASSIVES[self.process]
        sections = {
            "MOSlv": f"mos_{self.process}",
            "MOShv": f"mos_{self.process}",
            "RES": f"res_{self.res or passive}",
            "CAP": f"cap_{self.cap or passive}",
            "HBT": f"hbt_{self.hbt or passive}",
            "DIO": f"dio_{self.process}",
        }
        lines = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
        return lines + [f".include {MODELS}/sg13g2_bondpad.lib"]


@dataclasses.dataclass
class Run:
    figures: dict
    every: dict
    folder: Path
    log: str


def corners(limits=LIMITS):
    """The corners of the limits file by name. As in signoff, a passive that a corner leaves out is typ."""
    table = tomllib.loads(Path(limits).read_text())
    found = {}
    for entry in table.get("corner", []):
        known = {key: entry.get(key, "typ") for key in ("hbt", "res", "cap")}
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                      params=tuple(entry.get("params", {}).items()), **known)
    return found


def figures(text):
    """Every 'name = number' line of a log, as {name: [values]}. A line of that shape without a number raises."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match[1].lower(), match[2]
        real = re.fullmatch(rf"({NUMBER})(,[-+]?0*\.?0*(e[-+]?\d+)?)?", value, re.I)
        if not real or not math.isfinite(float(real[1])):
            raise SimulationError(f"garbled figure line: {line.strip()!r}")
        found.setdefault(name, []).append(float(real[1]))
    return found


def errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line)]


def assemble(deck, netlist, includes, corner, params):
    """The run deck, in the order that signoff writes one."""
    lines = Path(deck).read_text().replace("$ROOT", str(ROOT)).split("\n")
    if lines[0].lstrip().startswith("."):
        raise SimulationError(f"{deck} has no title line, so ngspice would take '{lines[0]}' for one")
    body = []
    for line in lines[1:]:
        stripped = line.strip()
        if stripped.lower() == ".end" or KIT_LINE.match(stripped):
            continue
        if re.match(r"(?i)^\.lib\b", stripped):
            raise SimulationError(f"{deck}: '{stripped}': the corner's libraries come from the runner")
        include = re.match(r"""(?i)^(\.inc\w*)\s+['"]?([^'"\s]+)['"]?""", stripped)
        if include and not Path(include[2]).is_absolute():
            line = f'{include[1]} "{(Path(deck).parent / include[2]).resolve()}"'
        body.append(line)

    values = [("vdd", corner.vdd), *corner.params, *params.items()]
    settings = [f".param {name}={value}" for name, value in values]
    head = [lines[0], *corner.libraries(), ".option seed=1", f".temp {corner.temp:g}", *settings]
    head += [f'.include "{Path(path).resolve()}"' for path in includes]
    head.append(f'.include "{Path(netlist).resolve()}"')

    # A parameter defined twice can be lost by ngspice when it is used without braces, unless
    # more .param names follow. signoff pads the deck the same way.
    spare = ".param " + " ".join(f"kiemat_spare{n}=0" for n in range(100))
    return "\n".join([*head, *body, *settings, spare, ".end", ""])


def spiceinit(folder):
    text = (KIT / ".spiceinit").read_text()
    extra = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (folder / ".spiceinit").write_text(text + "\n" + "\n".join(extra) + "\n")


def fresh_folder(deck, corner, folder):
    if folder is None:
        RUNS.mkdir(parents=True, exist_ok=True)
        return Path(tempfile.mkdtemp(prefix=f"{Path(deck).stem}-{corner.name}-", dir=RUNS))
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise SimulationError(f"run folder {folder} is not empty")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, netlist, includes=(), corner=Corner(), params=None, wanted=(), folder=None):
    """Run a deck on the netlist at a corner, and return its figures. Any sign of a failed run raises."""
    folder = fresh_folder(deck, corner, folder)
    return execute(assemble(deck, netlist, includes, corner, params or {}), folder, corner.temp, wanted)


def execute(text, folder, temp, wanted=()):
    """Run a whole deck as run.sp in folder at temp (C), and return its figures. Any sign of a failed run raises."""
    folder = Path(folder)
    (folder / "run.sp").write_text(text)
    spiceinit(folder)

    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), SPICE_USERINIT_DIR=str(folder))
    # stdbuf keeps a message on stderr from landing in the middle of a printed number
    command = ["ngspice", "-b", "run.sp"]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    done = subprocess.run(command, cwd=folder, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / "run.log").write_text(log)

    where = f"see {folder / 'run.log'}"
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; {where}")
    if found := errors(log):
        raise SimulationError(f"ngspice: {'; '.join(found[:3])}; {where}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not temperatures:
        raise SimulationError(f"the deck ran no analysis; {where}")
    if any(abs(value - temp) > 0.01 for value in temperatures):
        raise SimulationError(f"the deck ran at {sorted(temperatures)} C, not {temp:g} C; {where}")

    every = figures(log)
    if missing := [name for name in wanted if name.lower() not in every]:
        raise SimulationError(f"no line '{missing[0]} = number' was printed; {where}")
    return Run({name: values[-1] for name, values in every.items()}, every, folder, log)


def main():
    parser = argparse.ArgumentParser(prog="python -m kiemat.ngspice", description="Run a bench deck at a corner.")
    parser.add_argument("deck")
    parser.add_argument("--netlist", default=str(ROOT / "cells" / "lna.spice"))
    parser.add_argument("--include", action="append", default=[])
    parser.add_argument("--corner", default="typ_0", help="a corner of the limits file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--want", action="append", default=[])
    args = parser.parse_args()

    corner = corners()[args.corner]
    if args.vdd is not None:
        corner = dataclasses.replace(corner, vdd=args.vdd)
    params = dict(item.split("=", 1) for item in args.param)
    result = run(args.deck, args.netlist, args.include, corner, params, args.want)
    for name, value in result.figures.items():
        print(f"{name} = {value:.10g}")
    print(f"run folder {result.folder}")


if __name__ == "__main__":
    main()
