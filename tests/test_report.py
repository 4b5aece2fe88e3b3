"""Sizing report: its tables, the run it names, and a whole report against the committed one."""

import re
from pathlib import Path

import pytest

from kiemat import report, spirals
from kiemat.spiral import Spiral

ROOT = Path(__file__).resolve().parents[1]


def route(name, nf_ideal, nf_lossy, boxes, figures):
    rows = [{"cell": f"c{index}", "l_nh": 1.0, "q": 10.0, "q_85": 8.0, "box_um": box, "spiral": Spiral(8, 2.1, 170, 4)}
            for index, box in enumerate(boxes)]
    inductors = [report.Realised(f"L{index}", 1e-9, row) for index, row in enumerate(rows)]
    return report.Route(name, figures, inductors, nf_ideal, nf_lossy)


def test_route_table_keeps_every_figure_of_either_route():
    first = route("two-port", 0.25, 1.88, (200.0, 300.0), {"Cex": "0.1 pF", "Lp": "10 nH"})
    second = route("Shaeffer", 0.27, 1.36, (100.0,), {"Cex": "0.3 pF", "Lb": "11 nH"})
    text = report.route_table([first, second])
    assert "| Lp | 10 nH |  |" in text and "| Lb |  | 11 nH |" in text
    assert "| NF, spirals' loss | 1.880 dB | 1.360 dB |" in text
    # 200^2 + 300^2 and 100^2 um2
    assert "| summed spiral area | 0.1300 mm2 | 0.0100 mm2 |" in text


def test_spiral_table_row():
    text = report.spiral_table([route("two-port", 0, 0, (234.0,), {})], 0.0)
    assert "| two-port | L0 | 1.000 nH | c0 | 1.000 nH | 10.0 | 8.0 | 234.0 um |" in text


def test_table_run_named(tmp_path):
    assert report.table_run(ROOT / spirals.TABLE).startswith("'signoff run signoff/spirals.toml --only drc,lvs'")
    for text in ("", "# one line only\n", "cell,w_um\n"):
        path = tmp_path / "table.csv"
        path.write_text(text)
        with pytest.raises(report.ReportError):
            report.table_run(path)


def test_unrealisable_inductor_fails():
    rows = spirals.load(ROOT / spirals.TABLE)
    with pytest.raises(spirals.LibraryError, match="no spiral of the table"):
        report.realise(rows, "Lb", 40e-9)


def normalised(text):
    return re.sub(r"on [0-9a-f]{7,}( with uncommitted changes)?", "on COMMIT", text)


def test_committed_report_is_current(tmp_path):
    # the whole report again (ngspice at typ_0, about 20 s) against doc/report.md, the commit it names aside
    made = report.write("design/lna.toml", tmp_path)
    assert normalised(made) == normalised((ROOT / report.OUTPUT).read_text())
    assert "| figure | two-port | Shaeffer |" in made and "## Worked example" in made
