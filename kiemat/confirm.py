"""The amplifier engine against ngspice on a schematic: op, sp and noise benches at every corner."""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

from kiemat import amplifier, devices, ngspice
from kiemat.spiral import Spiral

LIBRARY = ngspice.ROOT / "models" / "inductor2.lib"
EMPTY = "* no circuit of our own\n"

# the block biased as the op bench has it, with no control section
OP_CIRCUIT = """xdut RFIN RFOUT VCC VSS lna
Vdd VCC 0 {vdd}
Vss VSS 0 0
Rin RFIN 0 50
Rout RFOUT 0 50
.op
"""
OP = "Kiemat LNA bias for the engine\n" + OP_CIRCUIT + """.control
run
let q1_ic = @q.xdut.xq1.qnpn13g2[ic]
let q2_ic = @q.xdut.xq2.qnpn13g2[ic]
let q1_vce = v(xdut.mid) - v(xdut.e1)
let q2_vce = v(xdut.out) - v(xdut.mid)
let q1_ccs = @q.xdut.xq1.qnpn13g2[cbcp]
let q2_ccs = @q.xdut.xq2.qnpn13g2[cbcp]
print q1_ic q2_ic q1_vce q2_vce q1_ccs q2_ccs
quit
.endc
.end
"""
OP_FIGURES = ("q1_ic", "q2_ic", "q1_vce", "q2_vce", "q1_ccs", "q2_ccs")

# two MIMs and two rppd lengths at each width in use give area and edge, sheet and end
ELEMENTS = """Kiemat element values for the engine
Va1 a1 0 dc 0 ac 1
Xc1 a1 0 cap_cmim w=10u l=10u
Va2 a2 0 dc 0 ac 1
Xc2 a2 0 cap_cmim w=60u l=60u
{resistors}
.control
op
{currents}
ac lin 1 1e8 1e8
let c_small = imag(-i(va1))/(2*pi*1e8)
let c_large = imag(-i(va2))/(2*pi*1e8)
print c_small c_large
quit
.endc
.end
"""
SHORT, LONG = 4.0, 40.0


class ConfirmError(Exception):
    pass


def _deck(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class Elements:
    """MIM capacitance and rppd resistance of one corner, from an area-and-edge and a sheet-and-end fit."""

    def __init__(self, corner, widths, folder):
        resistors, currents, names = [], [], []
        for number, width in enumerate(sorted(widths)):
            for tag, length in (("s", SHORT), ("l", LONG)):
                name = f"r{number}{tag}"
                resistors += [f"V{name} {name} 0 dc 1", f"X{name} {name} 0 0 rppd w={width:g}u l={length:g}u b=0 m=1"]
                currents.append(f"let i_{name} = -i(v{name})")
                names.append(f"i_{name}")
        text = ELEMENTS.format(resistors="\n".join(resistors),
                               currents="\n".join(currents) + "\nprint " + " ".join(names))
        deck = _deck(folder, f"elements-{corner.name}", text)
        empty = _deck(folder, "empty", EMPTY).with_suffix(".spice")
        empty.write_text(EMPTY)
        found = ngspice.run(deck, empty, (), corner, wanted=["c_small", "c_large", *names],
                            folder=Path(folder) / f"elements-{corner.name}").figures
        small, large = 100.0, 3600.0
        self.area = (found["c_large"] - found["c_small"] * 6) / (large - small * 6)
        self.edge = (found["c_small"] - self.area * small) / 40.0
        self.sheet, self.end = {}, {}
        for number, width in enumerate(sorted(widths)):
            short, long = 1 / found[f"i_r{number}s"], 1 / found[f"i_r{number}l"]
            self.sheet[width] = (long - short) / (LONG - SHORT) * width
            self.end[width] = short - self.sheet[width] * SHORT / width

    def mim(self, w, l):
        return self.area * w * l + self.edge * 2 * (w + l)

    def rppd(self, w, l):
        if w not in self.sheet:
            raise ConfirmError(f"no rppd of width {w} um was measured")
        return self.sheet[w] * l / w + self.end[w]


def read_sized(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfirmError(f"{path}: {error}") from None


def spiral_of(table):
    return Spiral(table["w"], table["s"], table["d"], table["nr_r"])


def rbp(nx, corner):
    """rbp of the card at Nx; it has no temperature coefficient."""
    parameters = devices.card(int(nx), corner)
    if "rbp" not in parameters:
        raise ConfirmError("the npn13G2 card has no rbp")
    return parameters["rbp"]


def design_at(sized, corner, netlist, folder):
    """The engine's design for a schematic at a corner: its bias from an ngspice op of the schematic."""
    folder = Path(folder)
    bias = ngspice.run(_deck(folder, f"op-{corner.name}", OP), netlist, [LIBRARY], corner, wanted=OP_FIGURES,
                       folder=folder / f"op-{corner.name}").figures
    q1 = devices.characterise(int(sized["q1"]["nx"]), bias["q1_ic"], bias["q1_vce"], corner, folder / "devices")
    q2 = devices.characterise(int(sized["q2"]["nx"]), bias["q2_ic"], bias["q2_vce"], corner, folder / "devices")
    widths = {float(sized[name]["w"]) for name in ("r_l", "r_b", "r_b2", "r_cas")}
    elements = Elements(corner, widths, folder)
    mim = lambda name: elements.mim(float(sized[name]["w"]), float(sized[name]["l"]))  # noqa: E731
    rppd = lambda name: elements.rppd(float(sized[name]["w"]), float(sized[name]["l"]))  # noqa: E731
    return amplifier.Design(
        cs=mim("cs"), cex=mim("cex") if "cex" in sized else 0.0, c1=mim("c1"), cout=mim("cout"), c2=mim("c2"),
        r_l=rppd("r_l"), r_b=rppd("r_b"), r_b2=rppd("r_b2"), r_cas=rppd("r_cas"),
        lp=spiral_of(sized["lp"]), le=spiral_of(sized["le"]), lc=spiral_of(sized["lc"]),
        q1=amplifier.Transistor.from_device(q1, bias["q1_ccs"], rbp=rbp(sized["q1"]["nx"], corner)),
        q2=amplifier.Transistor.from_device(q2, bias["q2_ccs"], rbp=rbp(sized["q2"]["nx"], corner)),
        temp=corner.temp)


def spice_figures(corner, netlist, folder):
    """NF, S21 at the centre and the band's S21, S11 and S22 from the project's benches with no package leads."""
    folder = Path(folder)
    params = {"lvcc": "0", "lvss": "0"}
    sp = ngspice.run(ngspice.ROOT / "benches" / "sp.sp", netlist, [LIBRARY], corner, params,
                     ["s21_min_db", "s11_max_db", "s22_max_db", "s21_db"], folder / f"sp-{corner.name}").figures
    noise = ngspice.run(ngspice.ROOT / "benches" / "noise.sp", netlist, [LIBRARY], corner, params, ["nf_db"],
                        folder / f"noise-{corner.name}").figures
    return amplifier.Figures(noise["nf_db"], sp["s21_db"], sp["s21_min_db"], sp["s11_max_db"], sp["s22_max_db"])


BAND = np.linspace(2.40e9, 2.48e9, 17)
CENTRE = 2.44e9


def compare(sized_path, netlist, corner_names, folder):
    sized = read_sized(sized_path)
    known = ngspice.corners()
    rows = {}
    for name in corner_names or list(known):
        corner = known[name]
        design = design_at(sized, corner, netlist, Path(folder) / name)
        rows[name] = (amplifier.figures(design, CENTRE, BAND), spice_figures(corner, netlist, Path(folder) / name))
    return rows


def table(rows):
    lines = ["| corner | NF engine | NF ngspice | S21 engine | S21 ngspice | S11 max engine | S11 max ngspice "
             "| S22 max engine | S22 max ngspice |", "|---|---|---|---|---|---|---|---|---|"]
    for name, (engine, spice) in rows.items():
        lines.append(f"| {name} | {engine.nf_db:.2f} | {spice.nf_db:.2f} | {engine.s21_min_db:.2f} "
                     f"| {spice.s21_min_db:.2f} | {engine.s11_max_db:.2f} | {spice.s11_max_db:.2f} "
                     f"| {engine.s22_max_db:.2f} | {spice.s22_max_db:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat.confirm", description=__doc__.splitlines()[0])
    parser.add_argument("--sized", default="design/lna.sized.toml")
    parser.add_argument("--netlist", default="cells/lna.spice")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--folder", default="build/confirm")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.sized, args.netlist, args.corner, args.folder)
    except (ConfirmError, ngspice.SimulationError, devices.DeviceError, amplifier.EngineError) as error:
        print(f"kiemat confirm: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
