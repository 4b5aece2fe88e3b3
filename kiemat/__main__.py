"""python -m kiemat COMMAND: the sizing tool's commands."""

import sys

COMMANDS = {
    "devices": ("kiemat.devices", "npn13G2 small-signal data per corner"),
    "spirals": ("kiemat.spirals", "the inductor2 candidate grid, and the table of those judged clean"),
    "size": ("kiemat.size", "the input stage by the two-port or the Shaeffer route"),
    "area": ("kiemat.area", "the area search: bias model, device grid, optuna search and polish"),
    "confirm": ("kiemat.confirm", "the amplifier engine against ngspice on a schematic at every corner"),
    "invariants": ("kiemat.invariants", "the engine against ngspice at every corner"),
    "report": ("kiemat.report", "doc/report.md: both routes on SG13G2 with their spirals, and the worked example"),
    "example": ("kiemat.example", "both routes on the paper's transistor beside the paper's figures"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print("usage: python -m kiemat COMMAND [options]\n" +
              "\n".join(f"  {name:<11}{about}" for name, (_, about) in COMMANDS.items()), file=sys.stderr)
        return 2
    module = __import__(COMMANDS[argv[0]][0], fromlist=["main"])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
