"""The corner table that make lna prints from signoff sim's values.csv."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kiemat import summary
from kiemat.summary import SummaryError, corners_of, main, read_values, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
CORNERS = ["typ_0", "typ_85", "slow_0", "slow_85", "fast_0", "fast_85"]


def staged(tmp_path, case, report=True):
    """The case as values.csv in a folder of its own, with signoff's table.md beside it."""
    values = tmp_path / "spec" / "values.csv"
    values.parent.mkdir()
    shutil.copy(CASES / case, values)
    if report:
        (values.parent / "table.md").write_text("| Row |\n")
    return values


def run(*argv):
    return subprocess.run([sys.executable, "-m", "kiemat.summary", "--limits", str(LIMITS), *map(str, argv)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_corners_are_the_specification():
    assert corners_of(LIMITS) == CORNERS


def test_base_table(tmp_path):
    result = run("--netlist", "layout", staged(tmp_path, "summary_base.csv"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("6 corners on the extracted netlist")
    assert "lvss=0.2n lvcc=1n" in lines[0]
    assert lines[2].split() == ["corner", "NF", "(dB)", "least", "S21", "(dB)", "greatest", "S11", "(dB)",
                                "Idd", "(mA)"]
    rows = {line.split()[0]: line.split()[1:] for line in lines[3:11]}
    assert list(rows) == CORNERS + ["worst", "at"]
    assert rows["slow_0"] == ["2.30", "14.80", "-12.40", "1.393"]
    assert rows["worst"] == ["2.90", "12.90", "-10.90", "1.924"]
    assert rows["at"] == ["slow_85", "fast_85", "fast_0", "fast_85"]
    assert lines[-1].endswith(str(tmp_path / "spec" / "table.md"))


def test_swept_leads_take_the_nominal_package():
    base = read_values(CASES / "summary_base.csv", CORNERS)
    swept = read_values(CASES / "summary_swept.csv", CORNERS)
    assert swept == base


def test_schematic_is_named_and_refused_for_layout(tmp_path):
    values = staged(tmp_path, "summary_schematic.csv")
    result = run(values)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("6 corners on the schematic")
    result = run("--netlist", "layout", values)
    assert result.returncode == 2
    assert "from the schematic, not the extracted netlist" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("pick, values, expected", [
    (max, {"typ_0": 1.0, "fast_85": 2.0}, "fast_85"),
    (max, {"typ_0": 2.0, "fast_85": 1.0}, "typ_0"),
    (min, {"typ_0": 1.0, "fast_85": 2.0}, "typ_0"),
    (min, {"typ_0": 2.0, "fast_85": 1.0}, "fast_85"),
    (max, {"typ_0": -10.9, "fast_85": -10.8}, "fast_85"),
    (max, {"typ_0": 1.5, "fast_85": 1.5}, "typ_0"),
])
def test_worst_either_order(pick, values, expected):
    assert worst(values, list(values), pick) == expected


def test_worst_follows_swapped_corners(tmp_path):
    # the NF of slow_85 and typ_0 exchanged: the worst moves with it
    text = (CASES / "summary_base.csv").read_text()
    text = text.replace("nf_db,typ_0,2.10,", "nf_db,typ_0,@,").replace("nf_db,slow_85,2.90,", "nf_db,slow_85,2.10,")
    values = tmp_path / "values.csv"
    values.write_text(text.replace("nf_db,typ_0,@,", "nf_db,typ_0,2.90,"))
    (tmp_path / "table.md").write_text("| Row |\n")
    result = run(values)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[3:11]}
    assert rows["typ_0"][0] == "2.90" and rows["slow_85"][0] == "2.10"
    assert rows["worst"][0] == "2.90" and rows["at"][0] == "typ_0"


@pytest.mark.parametrize("case, message", [
    ("summary_empty.csv", "first line is not row,where,value,unit,netlist"),
    ("summary_no_header.csv", "first line is not row,where,value,unit,netlist"),
    ("summary_missing_corner.csv", "no idd_ma at fast_85"),
    ("summary_missing_figure.csv", "no s11_max_db at typ_0"),
    ("summary_garbled_value.csv", ":3: value '2.6O' is not a number"),
    ("summary_nan.csv", ":3: value 'nan' is not a number"),
    ("summary_short_row.csv", ":22: 4 fields, not 5"),
    ("summary_garbled_where.csv", ":8: garbled condition 'lvcc'"),
    ("summary_unknown_corner.csv", ":4: no corner of the specification in 'slow_1'"),
    ("summary_duplicate.csv", "nf_db at typ_0 on lines 2, 3"),
    ("summary_wrong_unit.csv", ":20: idd_ma in 'A', not mA"),
    ("summary_mixed_netlist.csv", "both the schematic and the extracted netlist"),
    ("summary_swept_no_nominal.csv", "no s11_max_db at slow_85 with the nominal package"),
])
def test_bad_values_fail(tmp_path, case, message):
    result = run(staged(tmp_path, case))
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_values_file(tmp_path):
    result = run(tmp_path / "values.csv")
    assert result.returncode == 2
    assert "values.csv: cannot read" in result.stderr


def test_missing_report_fails(tmp_path):
    result = run(staged(tmp_path, "summary_base.csv", report=False))
    assert result.returncode == 2
    assert "table.md: missing beside" in result.stderr
    assert result.stdout == ""


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(SummaryError, match="no \\[\\[corner\\]\\] with a name"):
        corners_of(limits)
    with pytest.raises(SummaryError, match="cannot read"):
        corners_of(tmp_path / "none.toml")
    limits.write_text("[[corner]\nname = 1\n")
    with pytest.raises(SummaryError, match="not TOML"):
        corners_of(limits)


def test_main_in_process(tmp_path, capsys):
    # the same entry point as the command, so a failure shows its traceback here
    assert main(["--limits", str(LIMITS), str(staged(tmp_path, "summary_swept.csv"))]) == 0
    assert "worst" in capsys.readouterr().out


def test_leads_come_from_the_sp_bench(tmp_path):
    deck = tmp_path / "sp.sp"
    deck.write_text("title\n* package leads\n.param lvcc=0.7n lvss=0.1n\n")
    assert summary.bench_leads(deck) == {"lvss": "0.1n", "lvcc": "0.7n"}
    assert summary.bench_leads(summary.SP_BENCH) == summary.NOMINAL


@pytest.mark.parametrize("text", ["title\n.param lvcc=1n\n", "title\n", "title\n.param lvss=0.2n vdd=1.5\n"])
def test_a_deck_without_both_leads_fails(tmp_path, text):
    deck = tmp_path / "sp.sp"
    deck.write_text(text)
    with pytest.raises(SummaryError):
        summary.bench_leads(deck)
