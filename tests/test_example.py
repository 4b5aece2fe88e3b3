"""The worked example: both routes on the paper's transistor, beside the paper's figures."""

import json
import math

import pytest

from kiemat import example, noise

PAPER = example.load()


@pytest.fixture(scope="module")
def assumed():
    return example.run(PAPER)


def rows_of(found, route):
    return {row.figure: row for row in found.rows if row.route == route}


# Section 4.2 is reproduced by Eq. 19 only for a small rb. m falls as rb grows: 5.08 at 0.5 ohm, 5.00 at 1.5 ohm,
# 4.96 at 2 ohm, 4.50 at 7.5 ohm and 4.29 at the assumed 10 ohm (rb at multiplier 10).

@pytest.mark.parametrize("rb", [0.5, 1.0, 1.5, 2.0])
def test_shaeffer_reproduces_section_4_2_for_a_small_rb(rb):
    found = example.run(PAPER, rb).shaeffer
    quoted = PAPER["shaeffer"]
    assert found.m == pytest.approx(quoted["m"], abs=0.1)
    assert found.cex == pytest.approx(quoted["cex"], rel=0.02, abs=0)
    assert found.le == pytest.approx(quoted["le"], rel=0.02, abs=0)
    assert found.lb == pytest.approx(quoted["lb"], rel=0.02, abs=0)


def test_shaeffer_at_the_assumed_rb(assumed):
    # 10 ohm moves m to 4.29 while Cex, Le and Lb stay within 5% of Section 4.2
    found, quoted = assumed.shaeffer, PAPER["shaeffer"]
    assert found.rb0 == pytest.approx(100.0, rel=1e-12)
    assert found.m == pytest.approx(4.29, abs=0.01)
    assert found.cex == pytest.approx(quoted["cex"], rel=0.05, abs=0)
    assert found.le == pytest.approx(quoted["le"], rel=0.05, abs=0)
    assert found.lb == pytest.approx(quoted["lb"], rel=0.05, abs=0)


def test_twoport_is_the_engine_at_the_assumed_rb(assumed):
    # the example builds the same transistor as tests/test_noise.py: Cex 0.148 pF and Le 1.035 nH
    part = PAPER["transistor"]
    transistor = noise.Transistor(gm=part["gm"], gpi=part["gpi"], cpi=part["cpi"], cmu=part["cmu"], rb=10.0, re=0.0,
                                  ic=part["ic"], ib=part["ic"] / part["beta_dc"], temp=16.85)
    best = noise.optimum(transistor, PAPER["design"]["freq"])
    assert assumed.twoport.cex == pytest.approx(best.cex, rel=1e-9, abs=0)
    assert assumed.twoport.le == pytest.approx(best.le, rel=1e-9, abs=0)
    assert assumed.twoport.cex == pytest.approx(0.148e-12, rel=0.01, abs=0)
    assert assumed.twoport.le == pytest.approx(1.035e-9, rel=0.01, abs=0)


def test_rows_carry_the_fixture_values(assumed):
    twoport, shaeffer = rows_of(assumed, "two-port"), rows_of(assumed, "Shaeffer")
    assert twoport["Cex"].text == PAPER["twoport"]["cex"] and twoport["Cex"].table == PAPER["table3"]["cex"]
    assert twoport["Lp"].text is None and twoport["Lp"].table == PAPER["table3"]["lp"]
    assert shaeffer["Le"].text == PAPER["shaeffer"]["le"] and shaeffer["Le"].table == PAPER["table4"]["le"]
    assert shaeffer["m"].kiemat == assumed.shaeffer.m
    assert shaeffer["NF"].kiemat == pytest.approx(assumed.shaeffer.nf_db, rel=1e-12)


def test_command_prints_and_writes_without_gating(tmp_path, capsys):
    # m = 4.29 against the paper's 5 is compared, not judged: the command still ends with 0
    output = tmp_path / "example.json"
    assert example.main(["--json", str(output)]) == 0
    printed = capsys.readouterr().out
    assert "Both routes assume 10 ohm at multiplier 10" in printed
    assert "| Shaeffer | m | 4.289 | 5 (4.2) | 5 (Table 4) |" in printed
    written = json.loads(output.read_text())
    assert written["rb_ohm"] == 10.0
    assert written["shaeffer"]["m"] == pytest.approx(4.29, abs=0.01)
    assert len(written["rows"]) == len(example.run(PAPER).rows)


# bad fixture

GOOD = example.FIXTURE.read_text()


@pytest.mark.parametrize("text, message", [
    ("[transistor\nic = 1.28e-3\n", "paper_table2.toml"),
    ("\x00\x01 not toml", "paper_table2.toml"),
    (GOOD.replace("gm = 46.6e-3\n", ""), "no transistor.gm"),
    (GOOD.replace("[shaeffer]", "[shaeffer_text]"), r"no table \[shaeffer\]"),
    (GOOD.replace("cpi = 125e-15", "cpi = nan"), "transistor.cpi = nan"),
    (GOOD.replace("cpi = 125e-15", "cpi = -125e-15"), "transistor.cpi"),
    (GOOD.replace("cpi = 125e-15", "cpi = 0"), "transistor.cpi"),
    (GOOD.replace("beta_dc = 271", "beta_dc = true"), "transistor.beta_dc"),
    (GOOD.replace("freq = 2.4e9", 'freq = "2.4 GHz"'), "design.freq"),
    ("", r"no table \[transistor\]"),
], ids=["unclosed table", "binary", "missing key", "missing table", "nan", "negative", "zero", "bool", "text",
        "empty"])
def test_bad_fixture_fails(tmp_path, text, message):
    path = tmp_path / "paper_table2.toml"
    path.write_text(text)
    with pytest.raises(example.ExampleError, match=message):
        example.load(path)


def test_missing_fixture_fails(tmp_path, capsys):
    with pytest.raises(example.ExampleError, match="no fixture"):
        example.load(tmp_path / "nokit.toml")
    assert example.main(["--fixture", str(tmp_path / "nokit.toml")]) == 1
    assert "kiemat example: no fixture" in capsys.readouterr().err


@pytest.mark.parametrize("rb", ["-1", "nan"])
def test_bad_rb_fails(rb, capsys):
    assert example.main(["--rb", rb]) == 1
    assert "kiemat example:" in capsys.readouterr().err


def test_fixture_keeps_the_section_4_2_values():
    # the comparison values come from the fixture alone
    assert PAPER["shaeffer"] == {"cex": 0.41e-12, "m": 5.0, "le": 0.53e-9, "lb": 8.4e-9}
    assert math.isclose(PAPER["twoport"]["le"], 0.9e-9) and math.isclose(PAPER["twoport"]["cex"], 0.4e-12)
