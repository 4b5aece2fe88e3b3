# Stand-in for kpex in the tests: FAKE_KPEX_MODE is fail, gone, empty, two_pass, checked or refused
import json
import os
import sys
from pathlib import Path

arguments = sys.argv[1:]


def option(name):
    return arguments[arguments.index(name) + 1]


mode = os.environ.get("FAKE_KPEX_MODE", "two_pass")
result = Path(option("--out-result"))
run_dir = Path(option("--out-dir"))
fixtures = Path(__file__).resolve().parents[1] / "fixtures"
with open(run_dir / "calls.txt", "a") as calls:
    calls.write(Path(option("--schematic")).read_text() + "----\n")

if mode == "fail":
    result.write_text(json.dumps({"exit_code": 2, "errors": ["Can't read GDS file (LVS input)"]}))
    sys.exit(2)

netlist = run_dir / "fake_netlist.spice"
files = [{"kind": "netlist", "path": str(netlist), "format": "spice"}]
if mode == "empty":
    files = []
elif mode == "two_pass":
    named = "ptap1" in Path(option("--schematic")).read_text()
    source = fixtures / ("pex_probe_kpex_named.spice" if named else "pex_probe_kpex_unnamed.spice")
    netlist.write_text(source.read_text())
elif mode in ("checked", "refused"):
    netlist.write_text((fixtures / "pex_probe_kpex_named.spice").read_text().replace(
        ".SUBCKT probe RFIN RFOUT VCC VSS sub!", ".SUBCKT probe RFIN RFOUT VCC VSS b1 sub!"))
warnings = [] if mode != "two_pass" or named else [
    "Schematic device names retained from layout: topology or known device parameters do not match"]

# kpex fails its netlist check after writing the netlist
if mode in ("checked", "refused") and option("--mode") == "RC":
    problem = ("the netlist has ports without pin in the schematic: b1" if mode == "checked"
               else "a device terminal is off the resistor network of its net: XR1")
    result.write_text(json.dumps({"exit_code": 1, "files": files, "warnings": ["tool version warning"],
                                  "check_problems": [problem],
                                  "errors": ["The extracted netlist is inconsistent with the LVS netlist "
                                             f"(--check n to accept it):\n  - {problem}"]}))
    sys.exit(1)
result.write_text(json.dumps({"exit_code": 0, "files": files, "warnings": warnings, "errors": []}))
