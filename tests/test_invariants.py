from pathlib import Path

import pytest

from kiemat import devices, invariants, ngspice, noise, noisefit, stage, target

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ngspice.corners()


# helpers of the check

def test_limits_read_from_the_locked_file():
    bounds = invariants.limits()
    assert bounds.points == 9 and bounds.band == (2.40e9, 2.48e9)
    assert bounds.max_error == pytest.approx(0.10) and bounds.min_sources == 4


@pytest.mark.parametrize("text", ["[admittance]\nband_ghz = [2.4, 2.48]\n", "garbled = [", ""])
def test_garbled_limits_fail(tmp_path, text):
    (tmp_path / "invariants.toml").write_text(text)
    with pytest.raises(invariants.InvariantError):
        invariants.limits(tmp_path / "invariants.toml")


def test_admittance_error_takes_the_worst_point_either_order():
    bench = [0.01 + 0.02j, 0.01 + 0.02j]
    engine = [0.0105 + 0.02j, 0.01 + 0.0224j]
    assert invariants.admittance_error(engine, bench) == pytest.approx(0.12)
    assert invariants.admittance_error(engine[::-1], bench[::-1]) == pytest.approx(0.12)


def test_admittance_error_just_past_the_limit():
    bench = [0.01 + 0.02j]
    assert invariants.admittance_error([0.011 + 0.02j], bench) == pytest.approx(0.10)
    assert invariants.admittance_error([0.01 + 0.02201j], bench) > 0.10


@pytest.mark.parametrize("engine, bench", [([0.01 + 0.01j], []), ([0.01 + 0.01j], [0.0 + 0.01j]),
                                           ([0.01 + 0.01j, 0.01j], [0.01 + 0.01j])])
def test_admittance_error_of_bad_input_fails(engine, bench):
    with pytest.raises(invariants.InvariantError):
        invariants.admittance_error(engine, bench)


def test_sources_around_yopt_keep_their_conductance():
    found = invariants.sources_around(0.004 - 0.012j)
    assert len(found) == invariants.FIT_POINTS
    assert min(ys.real for ys in found) == pytest.approx(0.004 * 0.2)
    assert len({round(abs(ys - (0.004 - 0.012j)), 12) for ys in found}) == 2
    with pytest.raises(invariants.InvariantError, match="no conductance"):
        invariants.sources_around(-0.004 + 0.012j)


def test_sized_stage_of_the_design():
    cex, le = invariants.sized_stage()
    # 14.6 x 14.6 um at 1.5 fF/um2, and Le of the model
    assert cex == pytest.approx(319.7e-15, rel=1e-3)
    assert 1.5e-9 < le < 2.0e-9


# the judgement at each limit

def finding(**changes):
    values = dict(corner="typ_0", sized_error=0.05, small_error=0.05, small_error_without_cbc=0.3,
                  engine=noise.NoiseParameters(1.06, 20.0, 0.0015 - 0.006j, 0.0),
                  fitted=noisefit.NoiseParameters(1.06, 20.0, 0.0015 - 0.006j))
    values.update(changes)
    return invariants.Finding(**values)


BOUNDS = invariants.limits()


def test_a_clean_finding_passes():
    assert invariants.judge(finding(), BOUNDS) == []


@pytest.mark.parametrize("changes, says", [
    (dict(sized_error=0.1001), "admittance invariant"),
    (dict(small_error=0.1001), "admittance invariant"),
    (dict(small_error_without_cbc=0.10), "admittance invariant"),
    (dict(fitted=noisefit.NoiseParameters(1.06 * 10 ** 0.0301, 20.0, 0.0015 - 0.006j)), "noise-parameter invariant"),
    (dict(engine=noise.NoiseParameters(1.06, 20.0, (0.0015 - 0.006j) * 1.1505, 0.0)), "noise-parameter invariant"),
])
def test_just_past_each_limit_fails(changes, says):
    failures = invariants.judge(finding(**changes), BOUNDS)
    assert len(failures) == 1 and failures[0].startswith(says)


@pytest.mark.parametrize("changes", [
    dict(sized_error=0.0999), dict(small_error=0.0999), dict(small_error_without_cbc=0.1001),
    dict(fitted=noisefit.NoiseParameters(1.06 * 10 ** 0.0299, 20.0, 0.0015 - 0.006j)),
    dict(engine=noise.NoiseParameters(1.06, 20.0, (0.0015 - 0.006j) * 1.1495, 0.0)),
])
def test_just_inside_each_limit_passes(changes):
    assert invariants.judge(finding(**changes), BOUNDS) == []


def test_engine_against_ngspice_donoise_at_one_point(tmp_path):
    # the engine's Fmin and Yopt against ngspice's own .sp donoise NFmin and SOpt, typ_0, sized stage
    corner = CORNERS["typ_0"]
    goal = target.load(ROOT / "design" / "lna.toml")
    cex, le = invariants.sized_stage()
    device = devices.characterise(goal.nx, goal.ic, goal.vce, corner, tmp_path)
    engine = noise.noise_parameters(noise.Transistor.from_device(device), 2.44e9, cex, le)
    nfmin_db, yopt = stage.donoise(goal.nx, device.ib, goal.vce, cex, le, corner, 2.44e9, tmp_path)
    assert abs(engine.fmin_db - nfmin_db) < 0.05
    assert abs(engine.yopt - yopt) / abs(yopt) < 0.05


# both invariants at every corner

@pytest.fixture(scope="module")
def run_root(tmp_path_factory):
    return tmp_path_factory.mktemp("invariants")


@pytest.mark.parametrize("name", list(CORNERS))
def test_invariants_hold(name, run_root):
    bounds = invariants.limits()
    cex, le = invariants.sized_stage()
    goal = target.load(ROOT / "design" / "lna.toml")
    finding = invariants.check_corner(CORNERS[name], goal, bounds, cex, le, run_root / name)
    assert finding.failures == []
