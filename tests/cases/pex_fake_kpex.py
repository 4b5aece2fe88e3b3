# Stand-in for kpex in the tests: FAKE_KPEX_MODE is fail, gone, empty, two_pass, unnamed, labelled, checked
# or refused, and FAKE_KPEX_WARN_CC or FAKE_KPEX_WARN_RC adds a JSON list of warnings to that pass
import json
import os
import sys
from pathlib import Path

arguments = sys.argv[1:]


def option(name):
    return arguments[arguments.index(name) + 1]


# the warnings of a kpex 0.11.1 run on the LNA, as its result file holds them
SCHEMATIC = ("--schematic supplies matched device names and port order for 2.5D output. --check checks device "
             "classes, totals and top pins. Use regular LVS for full verification")
KLAYOUT = ("KLayout executable 0.30.8 does not satisfy >= 0.30.13 (KLAYOUT_03013_FIXES): 0.30.13 fixes slow "
           "terminal lookup, neighborhood-visitor memory leaks and resistance-extraction crashes. "
           "Upgrading is recommended")
CACHE = "Cache hit: Reusing cached LVSDB"
RETAINED = "Schematic device names retained from layout: topology or known device parameters do not match"

mode = os.environ.get("FAKE_KPEX_MODE", "two_pass")
pass_mode = option("--mode")
result = Path(option("--out-result"))
run_dir = Path(option("--out-dir"))
cases = Path(__file__).resolve().parent
fixtures = cases.parent / "fixtures"
copy = Path(option("--schematic")).read_text()
with open(run_dir / "calls.txt", "a") as calls:
    calls.write(copy + "----\n")

warnings = [SCHEMATIC, KLAYOUT] + ([CACHE] if pass_mode == "RC" else [])
warnings += json.loads(os.environ.get(f"FAKE_KPEX_WARN_{pass_mode}", "[]"))

if mode == "fail":
    result.write_text(json.dumps({"exit_code": 2, "warnings": warnings, "errors": ["Can't read GDS file (LVS input)"]}))
    sys.exit(2)

netlist = run_dir / "fake_netlist.spice"
files = [{"kind": "netlist", "path": str(netlist), "format": "spice"}]
if mode == "empty":
    files = []
elif mode in ("two_pass", "unnamed"):
    named = mode == "two_pass" and "ptap1" in copy
    source = fixtures / ("pex_probe_kpex_named.spice" if named else "pex_probe_kpex_unnamed.spice")
    netlist.write_text(source.read_text())
    warnings += [] if named else [RETAINED]
elif mode == "labelled":
    netlist.write_text((cases / "pex_kpex_unnamed_labelled.spice").read_text())
    warnings.append(RETAINED)
elif mode in ("checked", "refused"):
    netlist.write_text((fixtures / "pex_probe_kpex_named.spice").read_text().replace(
        ".SUBCKT probe RFIN RFOUT VCC VSS sub!", ".SUBCKT probe RFIN RFOUT VCC VSS b1 sub!"))

# kpex fails its netlist check after writing the netlist
if mode in ("checked", "refused") and pass_mode == "RC":
    problem = ("the netlist has ports without pin in the schematic: b1" if mode == "checked"
               else "a device terminal is off the resistor network of its net: XR1")
    result.write_text(json.dumps({"exit_code": 1, "files": files, "warnings": warnings,
                                  "check_problems": [problem],
                                  "errors": ["The extracted netlist is inconsistent with the LVS netlist "
                                             f"(--check n to accept it):\n  - {problem}"]}))
    sys.exit(1)
result.write_text(json.dumps({"exit_code": 0, "files": files, "warnings": warnings, "errors": []}))
