"""make lna on a fresh machine: its venvs come before their first use, and kpex's Python 3.12."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(*argv, home):
    # An outer make (make pytest) passes its flags and command-line variables down in MAKEFLAGS,
    # and a caller may export PY312, so both are dropped to let each case set its own.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "PY312", "VENVS")}
    environment["HOME"] = str(home)
    return subprocess.run(["make", *map(str, argv)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def first(lines, *needles):
    return next((index for index, line in enumerate(lines) if any(needle in line for needle in needles)), None)


def test_lna_plans_each_venv_before_its_use(tmp_path):
    # -B plans every step, as on a fresh clone, whatever build/ holds here
    home, venvs = tmp_path / "home", tmp_path / "venvs"
    home.mkdir()
    venvs.mkdir()
    result = make("-n", "-B", "lna", f"VENVS={venvs}", home=home)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()

    for name, tools in (("hdl21", ["python"]), ("tool", ["python"]), ("kpex", ["kpex"])):
        create = first(lines, f" -m venv {venvs}/{name}")
        stamp = first(lines, f"touch {venvs}/{name}/.done")
        use = first(lines, *(f"{venvs}/{name}/bin/{tool} " for tool in tools))
        assert None not in (create, stamp, use), (name, create, stamp, use)
        assert create < stamp < use, (name, create, stamp, use)
        assert sum(f" -m venv {venvs}/{name}" in line for line in lines) == 1

    # the field solver's venv is not needed for lna
    assert first(lines, f"{venvs}/field") is None
    assert os.listdir(venvs) == [] and os.listdir(home) == []

    extraction = first(lines, "-m kiemat.pex ")
    sim = first(lines, "signoff sim signoff/lna.toml op sp noise")
    assert extraction < sim
    assert "-m kiemat.summary --netlist layout build/signoff/lna.sim.op+sp+noise/spec/values.csv" in lines[-1]


def fake_python(path, status):
    # answers the version probe with this exit status
    path.write_text(f"#!/bin/sh\nexit {status}\n")
    path.chmod(0o755)
    return path


def test_python312_is_the_first_that_runs(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    wrong = fake_python(tmp_path / "wrong", 1)
    right = fake_python(tmp_path / "right", 0)
    later = fake_python(tmp_path / "later", 0)
    stamp = tmp_path / "venvs" / "kpex" / ".done"

    cases = [(f"{tmp_path}/none {wrong} {right} {later}", right),
             (f"{later} {right}", later),
             (f"{right} {later}", right)]
    for places, expected in cases:
        result = make("-n", stamp, f"VENVS={tmp_path}/venvs", f"PY312_PLACES={places}", home=home)
        assert result.returncode == 0, result.stderr
        assert f"\n{expected} -m venv {tmp_path}/venvs/kpex\n" in result.stdout, (places, result.stdout)


@pytest.mark.parametrize("given, message", [
    ("PY312_PLACES={tmp}/none {wrong}", "kpex venv: no Python 3.12 runs as any of {tmp}/none {wrong}; give one as PY312="),
    ("PY312={wrong}", "kpex venv: PY312={wrong} does not run as Python 3.12"),
])
def test_no_python312_stops_with_a_message(tmp_path, given, message):
    home = tmp_path / "home"
    home.mkdir()
    wrong = fake_python(tmp_path / "wrong", 1)
    stamp = tmp_path / "venvs" / "kpex" / ".done"

    result = make(stamp, f"VENVS={tmp_path}/venvs", given.format(tmp=tmp_path, wrong=wrong), home=home)
    assert result.returncode != 0
    assert message.format(tmp=tmp_path, wrong=wrong) in result.stderr
    assert not (tmp_path / "venvs").exists()
