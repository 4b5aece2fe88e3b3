"""Temper scan of our netlists, held against what ngspice does."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kiemat.temper import ScanError, scan

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PLANTED = CASES / "temper_resistors.lib"

# (line, name) of each resistor in the planted case that reads temper
EXPECTED = [(7, "R1"), (8, "R2"), (11, "R3"), (14, "R4"), (19, "R5"), (20, "R6"), (36, "R1"),
            (43, "R1")]

# node of the planted case and the line of the one resistor from it to ground
NODES = {"n1": 7, "n2": 8, "n3": 11, "n4": 14, "n5": 19, "n6": 20, "n7": 23, "n8": 24, "n9": 25,
         "n10": 26, "n11": 27, "n12": 28, "n13": 29, "n14": 36, "n15": 39, "n16": 43}


def command(*files):
    return subprocess.run(
        [sys.executable, "-m", "kiemat.temper", *map(str, files)], cwd=ROOT, capture_output=True,
        text=True, timeout=60)


def netlists():
    # every file of the three folders but the Python sources beside the benches
    files = sorted(path for folder in ("models", "cells", "benches")
                   for path in (ROOT / folder).rglob("*")
                   if path.is_file() and "__pycache__" not in path.parts and path.suffix != ".py")
    names = {path.relative_to(ROOT).as_posix() for path in files}
    assert {"models/inductor2.lib", "cells/lna.spice", "benches/noise.sp"} <= names
    return files


def test_netlists_are_clean():
    files = netlists()
    for path in files:
        assert scan(path) == [], path
    result = command(*files)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().endswith("0 resistors reading temper")


def test_deck_titles_are_not_cards():
    # titles such as "runner case: ..." would read as a resistor without a value
    decks = sorted(CASES.glob("bench_*.sp"))
    assert any(path.read_text().lower().startswith("r") for path in decks)
    for path in decks:
        assert scan(path) == [], path


def test_planted_case():
    findings = scan(PLANTED)
    assert [(finding.line, finding.name) for finding in findings] == EXPECTED
    through = {finding.line: finding.through for finding in findings}
    assert through[11] == ("rchain", "rbase")
    assert through[19] == ("rhot()",)
    assert through[36] == ("rlocal",)

    result = command(PLANTED)
    assert result.returncode == 1, result.stdout + result.stderr
    printed = re.findall(r"^(\S+):(\d+): (\S+) ", result.stdout, re.MULTILINE)
    assert printed == [(str(PLANTED), str(line), name) for line, name in EXPECTED]
    assert result.stdout.strip().endswith("8 resistors reading temper")


@pytest.mark.parametrize("case, message", [
    ("temper_no_value.lib", r"temper_no_value.lib:3: R2 has no value"),
    ("temper_not_text.lib", r"temper_not_text.lib: not UTF-8 text"),
    ("temper_missing.lib", r"temper_missing.lib: cannot read"),
])
def test_bad_input_fails(case, message):
    path = CASES / case
    with pytest.raises(ScanError, match=message):
        scan(path)
    result = command(PLANTED, path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert re.search(message, result.stderr), result.stderr
    assert "8 resistors reading temper" in result.stdout


def test_flagged_resistors_are_noiseless_in_ngspice(tmp_path):
    # each node of the planted case behind a noiseless 50 ohm; a resistor that reads temper
    # has become a B source and adds nothing
    flagged = {finding.line for finding in scan(PLANTED)}
    assert flagged <= set(NODES.values())
    drives = "\n".join(f"RS{node} s {node} 50 noisy=0" for node in NODES)
    (tmp_path / "run.cir").write_text(f"""* planted temper case under ngspice
.include {PLANTED}
V1 s 0 dc 0 ac 1
{drives}
.options temp=85
.control
set num_threads=1
foreach node {' '.join(NODES)}
noise v($node) V1 lin 1 2.44g 2.44g
print onoise_spectrum
setplot const
end
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.cir"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    noise = [float(value) for value in
             re.findall(r"^onoise_spectrum = (\S+)", result.stdout, re.MULTILINE)]
    assert len(noise) == len(NODES), result.stdout

    # 10 ohm at 85 C behind 50 ohm, with or without its tc1
    for (node, line), value in zip(NODES.items(), noise):
        if line in flagged:
            assert value == 0.0, node
        else:
            assert 3.7e-10 < value < 4.0e-10, node
