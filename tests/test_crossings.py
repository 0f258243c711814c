import sys

import pytest

from onelna import crossings
from onelna.crossings import CrossingError, Row
from support import CASES

CONFIG = "tests/cases/crossings.toml"
FAKE_SIGNOFF = f"{sys.executable} tests/cases/fake_signoff.py"
HEADER = "row,where,value,unit,netlist\n"
MET = {"s21": 12.0, "nf": 2.0, "power": 11.0, "loop_pm": 60.0, "s22": -15.0}


def case_rows():
    return crossings.rows_for(crossings.load_tables(CONFIG))


def write_values(path, values, netlist="schematic"):
    lines = [f"{name},ss_bcs_hot,{value},dB,{netlist}" for name, value in values.items()]
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return path


def test_rows_of_the_short_benches_only():
    # gain_m19 reads the large bench, nf_stretch is a stretch row, s21_mismatch has samples
    assert [row.name for row in case_rows()] == ["s21", "nf", "power", "loop_pm", "s22"]


def test_known_answer_on_both_sides_of_min_and_max():
    values = crossings.read_values(CASES / "crossings_values.csv")
    figures = {row.name: (value, status) for row, _, value, status in crossings.judge(case_rows(), values, "schematic")}
    assert figures == {
        "s21": (10.9, "missed"),
        "nf": (4.2, "missed"),
        "power": (14.1, "not bound"),
        "loop_pm": (45.2, "met"),
        "s22": (-8.5, "met"),
    }


SUPPLY = Row("s21_supply", "sp.s21_db", minimum=11, at=(("lsup", ("1p", "2n")),))


def supply_report(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"s21_supply,ff_hot {where},{value},dB,schematic\n" for where, value in lines))
    return crossings.read_values(path)


def test_row_with_leads_is_judged_at_each(tmp_path):
    report = supply_report(tmp_path, [("lsup=2n temp=85.0 vdd=1.71", 10.5), ("lsup=1p temp=85.0 vdd=1.71", 12.5)])
    figures = [(settings, value, status) for _, settings, value, status in crossings.judge([SUPPLY], report, "schematic")]
    assert figures == [("lsup=1p", 12.5, "met"), ("lsup=2n", 10.5, "missed")]


def test_row_with_a_lead_missing_fails(tmp_path):
    report = supply_report(tmp_path, [("lsup=1p", 12.5)])
    with pytest.raises(CrossingError, match="expected"):
        crossings.judge([SUPPLY], report, "schematic")


def test_row_without_leads_at_two_places_fails(tmp_path):
    report = supply_report(tmp_path, [("lsup=1p", 12.5), ("lsup=2n", 12.0)])
    plain = Row("s21_supply", "sp.s21_db", minimum=11)
    with pytest.raises(CrossingError, match="twice"):
        crossings.judge([plain], report, "schematic")


def test_a_figure_on_its_limit_is_met():
    assert Row("s21", "sp.s21_db", minimum=11).judge(11.0) == "met"
    assert Row("nf", "noise.nf_db", maximum=4).judge(4.0) == "met"


def test_limit_text():
    assert Row("s21", "sp.s21_db", minimum=11, unit="dB").limit_text() == ">= 11 dB"
    assert Row("power", "power.pdc_mw", maximum=13, unit="mW", corners=("tt",)).limit_text() == "<= 13 mW at tt only"


def test_missing_figure_fails(tmp_path):
    values = dict(MET)
    del values["nf"]
    report = crossings.read_values(write_values(tmp_path / "values.csv", values))
    with pytest.raises(CrossingError, match="row nf"):
        crossings.judge(case_rows(), report, "schematic")


@pytest.mark.parametrize("text, message", [
    (HEADER + "s21,tt,abc,dB,schematic\n", "not a number"),
    (HEADER + "s21,tt,nan,dB,schematic\n", "nan"),
    ("row;where;value\ns21;tt;12\n", "header"),
    (HEADER + "s21,tt,12,dB,schematic\ns21,tt,13,dB,schematic\n", "twice"),
])
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(CrossingError, match=message):
        crossings.read_values(path)


def test_absent_report_fails(tmp_path):
    with pytest.raises(CrossingError, match="no report"):
        crossings.read_values(tmp_path / "values.csv")


def test_figures_of_another_view_fail(tmp_path):
    report = crossings.read_values(write_values(tmp_path / "values.csv", MET, netlist="schematic"))
    with pytest.raises(CrossingError, match="not the extracted view"):
        crossings.judge(case_rows(), report, "extracted")


def test_each_view_keeps_its_own_section():
    first = crossings.merge("", "schematic", "## Schematic\n\nold figures\n")
    both = crossings.merge(first, "extracted", "## Extracted layout\n\nlayout figures\n")
    again = crossings.merge(both, "schematic", "## Schematic\n\nnew figures\n")
    assert again.splitlines()[0] == crossings.FIRST_LINE
    assert "layout figures" in again and "new figures" in again and "old figures" not in again
    assert again.index("## Schematic") < again.index("## Extracted layout")
    assert again.count("# Corner crossings") == 1


def run_crossings(cli, tmp_path, monkeypatch, values=None, stdout="", status=0, config=CONFIG):
    monkeypatch.setenv("FAKE_VALUES", str(values) if values else "")
    monkeypatch.setenv("FAKE_STDOUT", stdout)
    monkeypatch.setenv("FAKE_EXIT", str(status))
    run = cli("crossings", "--output", tmp_path / "crossings.md", "--config", config,
              "--work", tmp_path / "work", "--signoff", FAKE_SIGNOFF, "--crossing", "ss_bcs_hot")
    document = (tmp_path / "crossings.md").read_text() if (tmp_path / "crossings.md").exists() else ""
    return run, document


def test_cli_all_met(tmp_path, cli, monkeypatch):
    values = write_values(tmp_path / "met.csv", MET)
    run, document = run_crossings(cli, tmp_path, monkeypatch, values)
    assert run.returncode == 0, run.stderr
    assert "| ss_bcs_hot | loop_pm | loop.pm_deg | 60 deg | >= 45 deg | met |" in document
    assert "--corner ss_bcs_hot" in document and "--schematic" in document
    generated = (tmp_path / "work" / "onelna_crossings.toml").read_text()
    assert f'include = "{CONFIG}"' in generated and 'res = "bcs"' in generated


def test_cli_fails_on_a_miss(tmp_path, cli, monkeypatch):
    run, document = run_crossings(cli, tmp_path, monkeypatch, CASES / "crossings_values.csv",
                                  stdout="row s21, missed on the schematic", status=1)
    assert run.returncode == 1, run.stderr
    assert "| ss_bcs_hot | s21 | sp.s21_db | 10.9 dB | >= 11 dB | missed |" in document
    assert "missed: s21 at ss_bcs_hot" in run.stdout


def test_cli_fails_on_a_crash(tmp_path, cli, monkeypatch):
    run, document = run_crossings(cli, tmp_path, monkeypatch, None, status=1)
    assert run.returncode == 2
    assert "| ss_bcs_hot | | | | | not run: no report" in document


def test_cli_fails_on_a_missing_figure(tmp_path, cli, monkeypatch):
    values = dict(MET)
    del values["s22"]
    run, document = run_crossings(cli, tmp_path, monkeypatch, write_values(tmp_path / "part.csv", values))
    assert run.returncode == 2
    assert "not run: row s22 (sp.s22_db) has no figure" in document


def test_cli_fails_on_an_unmeasured_row(tmp_path, cli, monkeypatch):
    values = write_values(tmp_path / "met.csv", MET)
    run, document = run_crossings(cli, tmp_path, monkeypatch, values,
                                  stdout="row nf, not measured: 1 of 1 runs gave no value", status=1)
    assert run.returncode == 2
    assert "not measured" in document


def test_cli_fails_on_an_unexplained_exit(tmp_path, cli, monkeypatch):
    values = write_values(tmp_path / "met.csv", MET)
    run, document = run_crossings(cli, tmp_path, monkeypatch, values, status=1)
    assert run.returncode == 2
    assert "named no missed row" in document


def test_cli_layout_key_selects_the_extracted_view(tmp_path, cli, monkeypatch):
    config = tmp_path / "drawn.toml"
    config.write_text(f'include = "{CONFIG}"\n\n[library]\nlayout = "build/layout/{{cell}}.gds"\n')
    values = write_values(tmp_path / "met.csv", MET, netlist="schematic")
    run, document = run_crossings(cli, tmp_path, monkeypatch, values, config=str(config))
    # The fake reports schematic figures, as signoff would if the layout key were lost.
    assert run.returncode == 2
    assert "## Extracted layout" in document and "--schematic" not in document
    assert "not the extracted view" in document
