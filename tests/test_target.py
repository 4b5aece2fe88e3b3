from pathlib import Path

import pytest

from kiemat import target

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "design" / "lna.toml").read_text()


def written(tmp_path, text):
    path = tmp_path / "lna.toml"
    path.write_text(text)
    return path


def test_design_target_reads():
    goal = target.load(ROOT / "design" / "lna.toml")
    assert goal.centre_hz == pytest.approx(2.44e9)
    assert (goal.nx, goal.ic, goal.source_ohm) == (10, pytest.approx(1.27e-3), 50.0)


@pytest.mark.parametrize("old, new, key", [
    ("low_ghz = 2.40", "", "band.low_ghz"),
    ("ohm = 50.0", "ohm = \"fifty\"", "source.ohm"),
    ("nx = 10", "nx = 10.5", "input.nx"),
    ("nx = 10", "nx = 11", "input.nx"),
    ("nx = 10", "nx = 0", "input.nx"),
    ("vdd = 1.5", "vdd = nan", "supply.vdd"),
    ("weight = 1.0", "weight = 1.0\ncolour = 2", "area.colour"),
    ("[area]", "[areas]", "areas"),
    ("low_ghz = 2.40", "low_ghz = 2.50", "band.low_ghz"),
    ("ic_ma = 1.27", "ic_ma = 2.5", "input.ic_ma"),
    ("vce = 0.45", "vce = true", "input.vce"),
])
def test_garbled_target_names_the_key(tmp_path, old, new, key):
    assert old in GOOD
    with pytest.raises(target.TargetError, match=key.replace(".", r"\.")):
        target.load(written(tmp_path, GOOD.replace(old, new)))


def test_just_inside_and_past_the_budget(tmp_path):
    target.load(written(tmp_path, GOOD.replace("ic_ma = 1.27", "ic_ma = 2.0")))
    with pytest.raises(target.TargetError):
        target.load(written(tmp_path, GOOD.replace("ic_ma = 1.27", "ic_ma = 2.0001")))


def test_missing_or_unreadable_target_fails(tmp_path):
    with pytest.raises(target.TargetError, match="no target"):
        target.load(tmp_path / "none.toml")
    with pytest.raises(target.TargetError):
        target.load(written(tmp_path, "[band\nlow_ghz = 2.4"))
