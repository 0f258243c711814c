import json
import sys

import numpy as np
import pytest

from onelna import datasheet, runs, supplyground
from onelna.datasheet import CORNERS, DatasheetError, Spec
from onelna.runs import RunError
from onelna.supplyground import Point
from support import CASES, write, write_sp, write_tran
from test_supplyground import write_sweep

HEADER = "row,where,value,unit,netlist\n"
CELLS = """* The cells of bench BENCH
* lna_core, extracted by Magic
.subckt lna_core in e1 c2 out vb1 vb2 vc3 vdd vss
.ends
* lna_bias, extracted by Magic
.subckt lna_bias vdd vss pd vb1 vb2 vc3
.ends
"""


def case_values():
    return runs.read_values(CASES / "datasheet_values.csv")


def test_min_typ_max_in_both_orders():
    values = case_values()
    # s21: the greatest comes before the least, s11: the least before the greatest
    assert datasheet.spread(datasheet.nominal(values, "s21", CORNERS)) == (12.75, 14.25, 15.5)
    assert datasheet.spread(datasheet.nominal(values, "s11", CORNERS)) == (-16.5, -14.5, -11.25)
    # no typical figure where tt is not among the corners
    assert datasheet.spread(datasheet.nominal(values, "vce_cold", ("ss_cold", "ff_cold"))) == (0.625, None, 0.75)


def test_mismatch_spread_in_both_orders():
    values = case_values()
    assert datasheet.sample_spread(values, "power_mismatch") == (3, 10.5, pytest.approx(11.25), 12.0)
    assert datasheet.sample_spread(values, "s21_mismatch") == (3, 13.5, pytest.approx(14.0833333333), 14.75)


def test_samples_stay_out_of_the_corner_figures():
    values = case_values()
    assert datasheet.nominal(values, "power", ("tt",)) == {"tt": 11.5}
    with pytest.raises(DatasheetError, match="power_mismatch has no figure at tt"):
        datasheet.nominal(values, "power_mismatch", ("tt",))


def test_missing_corner_fails():
    with pytest.raises(DatasheetError, match="row power has no figure at ss_cold, ss_hot"):
        datasheet.nominal(case_values(), "power", ("tt", "ss_cold", "ss_hot"))


def test_swept_rows_stay_out_of_the_corner_figures(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "s21,tt,14,dB,configured\ns21,tt lsup=2n,9,dB,configured\n"
                    "s21_mismatch,tt sample 1,13,dB,configured\ns21_mismatch,tt lsup=2n sample 1,8,dB,configured\n")
    values = runs.read_values(path)
    assert datasheet.nominal(values, "s21", ("tt",)) == {"tt": 14.0}
    assert datasheet.sample_spread(values, "s21_mismatch") == (1, 13.0, 13.0, 13.0)


def test_absent_optional_row_is_not_run():
    assert datasheet.nominal(case_values(), "ip1db", CORNERS, optional=True) == {}
    with pytest.raises(DatasheetError, match="row ip1db has no figure"):
        datasheet.nominal(case_values(), "ip1db", CORNERS)


@pytest.mark.parametrize("text, message", [
    (HEADER + "s21,tt,abc,dB,configured\n", "cannot read"),
    (HEADER + "s21,tt,14,dB\n", "cannot read"),
    (HEADER + "s21,tt corner 3,14,dB,configured\n", "cannot read"),
    (HEADER + "s21,tt,inf,dB,configured\n", "s21 is inf"),
    (HEADER + "s21,tt,14,dB,configured\ns21,tt,15,dB,configured\n", "appears twice"),
    ("row;where;value\ns21;tt;12\n", "header"),
    (HEADER, "no figures"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        runs.read_values(path)


def test_absent_values_fail(tmp_path):
    with pytest.raises(RunError, match="no values file"):
        runs.read_values(tmp_path / "values.csv")


def test_limit_text():
    assert Spec("s21", minimum=11, unit="dB").limit_text() == ">= 11 dB"
    assert Spec("power", maximum=13, unit="mW", corners=("tt",)).limit_text() == "<= 13 mW at tt"
    assert Spec("vce", maximum=1.6, unit="V", stretch=True).limit_text() == "<= 1.6 V (stretch)"


def test_statuses_as_signoff_gave_them():
    report = {"checks": {"spec": {
        "items": [{"name": "s21", "status": "pass"}, {"name": "nf", "status": "fail"},
                  {"name": "ip1db", "status": "fail", "pending": "not built"}],
        "notes": ["stretch row nf_stretch, met: 1.8 dB (at most 3) at tt", "power: at tt only"],
    }}}
    assert datasheet.run_statuses(report) == {"s21": "met", "nf": "missed", "ip1db": "open",
                                              "nf_stretch": "met (stretch)"}
    log = "row s21, met on the schematic: 13 dB\nrow power, missed on the schematic: 15 mW\n"
    assert datasheet.sim_statuses(log) == {"s21": "met", "power": "missed"}
    with pytest.raises(DatasheetError, match="no spec check"):
        datasheet.run_statuses({"checks": {}})
    assert datasheet.verdict_items(report) == ", failed: spec nf, open: spec ip1db"


def test_cell_views():
    assert runs.cell_views_text(CELLS) == {"lna_core": "extracted", "lna_bias": "extracted"}
    assert runs.cell_views_text(CELLS.replace(", extracted by Magic", "")) == {
        "lna_core": "schematic", "lna_bias": "schematic"}
    with pytest.raises(RunError, match="names no cell"):
        runs.cell_views_text("* a comment\nr1 a b 1k\n")


def test_command_is_recorded_after_the_run(tmp_path):
    script = "import shutil, sys; shutil.rmtree(sys.argv[1], ignore_errors=True); print('row s21, missed'); sys.exit(1)"
    command = [sys.executable, "-c", script, str(tmp_path / "out")]
    assert runs.run_signoff(command, tmp_path / "out") == 1
    recorded, status = runs.recorded_command(tmp_path / "out")
    assert status == 1 and recorded.endswith(str(tmp_path / "out"))
    assert runs.missed_rows((tmp_path / "out" / "signoff.log").read_text()) == {"s21"}


def test_absent_record_fails(tmp_path):
    with pytest.raises(RunError, match="no record of the command"):
        runs.recorded_command(tmp_path)


# A pair of runs as make datasheet leaves them, small enough for a test.

DECK = "* run at tt, 1.8 V, 27 C\n.lib /kit/cornerHBT.lib hbt_typ\n"
FIGURES = {"s21": 14.0, "nf": 2.0, "s11": -14.0, "s22": -16.0, "main": 14.0, "gain_m19": 0.1, "power": 11.0,
           "vce_all_stretch": 1.3, "vce_hot": 1.3, "vce_cold": 0.6, "stab_k": 5.0, "stab_b1": 3e-7,
           "loop_pm": 70.0, "startup": 0.3, "pd_off": 0.002}


def bench_run(folder, bench, corner, netlist_view):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    cells = CELLS.replace("BENCH", bench)
    if netlist_view == "schematic":
        cells = cells.replace(", extracted by Magic", "")
    (path / "cells.spice").write_text(cells)
    (path / "run.sp").write_text(DECK)
    return path


def make_run(folder, view, specs, offset=0.0, model=False):
    netlist = "configured" if view.own_corners else "schematic"
    lines = []
    for row, value in FIGURES.items():
        for number, corner in enumerate(view.corners_of(specs[row], CORNERS)):
            lines.append(f"{row},{corner},{value + offset + 0.01 * number!r},,{netlist}")
    if model:
        lines += [f"ip1db,{corner},-12.5,dBm,{netlist}" for corner in CORNERS]
        lines += [f"iip3,{corner},-3.5,dBm,{netlist}" for corner in ("tt", "ss_hot")]
    if view.own_corners:
        lines += [f"power_mismatch,tt sample {n},{11 + 0.1 * n!r},mW,{netlist}" for n in (1, 2)]
        lines += [f"s21_mismatch,tt sample {n},{14 - 0.1 * n!r},dB,{netlist}" for n in (1, 2)]
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "\n".join(lines) + "\n")

    frequency = np.geomspace(10e6, 40e9, 300)
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 1, 0], s[:, 0, 1] = 0.2, -0.1, 5.0, 1e-3
    band = np.linspace(6.905e9, 7.065e9, 5)
    time = np.linspace(0, 61e-6, 200)
    for corner in CORNERS:
        for bench in datasheet.BENCHES:
            path = bench_run(folder, bench, corner, "extracted" if view.own_corners else "schematic")
            if bench == "stab":
                write_sp(path / "stab.raw", frequency, s)
            elif bench == "noise":
                write(path / "noise.raw", [("Noise Spectral Density Curves", [
                    ("frequency", "frequency", band), ("inoise_spectrum", "voltage", np.full(5, 1.0e-9))])])
            elif bench == "startup":
                write_tran(path / "startup.raw", time, {"icore": np.where(time > 1e-6, 5.5e-3, 0.0)})
            elif bench == "large":
                (path / "post.log").write_text(f"gain_db = 14.0\ngain_large_db = {13.9 + offset!r}\n")

    (folder / "command.txt").write_text(f"{' '.join(view.command)}\nexit {0 if view.own_corners else 1}\n")
    if view.own_corners:
        (folder / "signoff.log").write_text("SIGNOFF OPEN onelna\n")
        items = [{"name": row, "status": "pass"} for row in FIGURES]
        (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items}}}))
    else:
        (folder / "signoff.log").write_text("row s21, met on the schematic: 14 dB\n"
                                            "row power, missed on the schematic: 15 mW\n")


@pytest.fixture
def made(tmp_path):
    specs = datasheet.load_specs(datasheet.CONFIG)
    extracted, schematic = datasheet.views(str(tmp_path / "work"))
    make_run(tmp_path / "work" / "extracted", extracted, specs)
    make_run(tmp_path / "work" / "schematic", schematic, specs, offset=0.5)
    write_sweep(supplyground.Sweep(out=str(tmp_path / "work" / "supplyground"), jobs=8),
                Point("ss_hot", "0.1n", "100p"), s21_fail=Point("ss_hot", "3n", "1p"))
    return tmp_path


def generate(tmp_path):
    output = tmp_path / "doc" / "datasheet_tables.md"
    output.parent.mkdir(exist_ok=True)
    status = datasheet.main(["--reuse", "--work", str(tmp_path / "work"), "--output", str(output)])
    return status, output


def test_document_from_both_runs(made):
    status, output = generate(made)
    assert status == 0
    text = output.read_text()
    assert text.startswith("<!-- Generated by python3 -m onelna.datasheet")
    assert "| A | lna_core and lna_bias extracted" in text and "SIGNOFF OPEN" in text
    assert "| B | lna_core and lna_bias as schematics" in text and "exit 1, missed: power" in text
    # extracted: power at tt alone, the cold Vce at the cold corners alone
    assert "| supply power, idle | mW | <= 13 mW at tt | 11 | 11 | 11 | 11 |  |  |  |  | met |" in text
    assert "| smallest Vce, -19 dBm tone | V | >= 0.4 V at ss_cold, ff_cold | 0.6 |  | 0.61 |  | 0.6 |  | 0.61 |" in text
    assert "| S21 at 6.985 GHz | dB | >= 11 dB | 14 | 14 | 14.04 | 14 | 14.01 | 14.02 | 14.03 | 14.04 | met |" in text
    assert "| supply power, idle | mW | <= 13 mW | 2 | 11.1 | 11.15 | 11.2 |" in text
    assert "| iP1dB at 6.985 GHz | dBm | >= -19 dBm | not run | not run | not run |" in text
    # schematic: every row at every corner, signoff's own judgement kept
    assert "| supply power, idle | mW | <= 13 mW at tt | 11.5 | 11.5 | 11.54 |" in text
    assert "| gain, -19 dBm tone | dB | none | 14.4 | 14.4 | 14.4 |" in text
    assert "not yet generated" in text
    # the lead sweep, extracted, after both views and ahead of the curves
    assert ("| C | lna_core and lna_bias extracted (capacitance only), coils as lumped models, supply and ground "
            "leads swept | `signoff sim signoff/onelna.toml sp stab --corner tt,ss_cold,ss_hot,ff_cold,ff_hot "
            "--samples 0 --at lsup=1p,0.1n,0.2n,0.3n,0.5n,1n,2n,3n,5n --at lgnd=1p,20p,50p,100p -j 8 --out ") in text
    assert "| exit 1, missed: s21 |" in text
    assert text.index("## Schematic view") < text.index("## Supply and ground") < text.index("## Curves")
    assert "with lna_core and lna_bias extracted (capacitance only)" in text
    assert ("| S21 at 6.985 GHz | >= 11 dB | 9 dB | ss_hot, lsup 3 nH, lgnd 1 pH | 2 nH (3 nH fails) | "
            "none (1 pH fails) |") in text
    assert "| S11, worst in band | <= -8 dB | -13.82 dB | ff_hot, lsup 5 nH, lgnd 100 pH | every swept value |" in text
    assert "K is smallest at ss_hot with lsup 0.1 nH and lgnd 100 pH, where it falls to 1.5 at 3.25 GHz." in text
    for name, _, _ in datasheet.CURVES:
        png = (output.parent / name).read_bytes()
        assert png.startswith(b"\x89PNG") and len(png) < 150_000


def test_model_rows_appear_when_measured(made):
    specs = datasheet.load_specs(datasheet.CONFIG)
    extracted, _ = datasheet.views(str(made / "work"))
    make_run(made / "work" / "extracted", extracted, specs, model=True)
    (made / "doc").mkdir()
    (made / "doc" / datasheet.COMPRESSION).write_bytes(b"\x89PNG")
    status, output = generate(made)
    assert status == 0
    text = output.read_text()
    assert "| iP1dB at 6.985 GHz | dBm | >= -19 dBm | -12.5 | -12.5 | -12.5 | -12.5 |" in text
    assert "| IIP3 at 6.985 GHz | dBm | >= -10 dBm | -3.5 | -3.5 | -3.5 | -3.5 | not run | -3.5 | not run | not run |" in text
    assert "| IIP3 at 6.985 GHz | dBm | >= -7 dBm (stretch) | not run |" in text
    assert f"![compression]({datasheet.COMPRESSION})" in text


def test_missing_corner_in_a_run_fails(made, capsys):
    values = made / "work" / "extracted" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("nf,ss_hot")))
    status, output = generate(made)
    assert status == 2 and not output.exists()
    assert "row nf has no figure at ss_hot" in capsys.readouterr().err


def test_missing_raw_file_fails(made, capsys):
    (made / "work" / "extracted" / "spec" / "noise" / "ff_hot" / "noise.raw").unlink()
    status, output = generate(made)
    assert status == 2 and not output.exists()
    assert "cannot read raw file" in capsys.readouterr().err


def test_unparsed_line_fails(made, capsys):
    values = made / "work" / "schematic" / "spec" / "values.csv"
    values.write_text(values.read_text() + "s21,tt,14.0\n")
    status, _ = generate(made)
    assert status == 2
    assert "cannot read 's21,tt,14.0'" in capsys.readouterr().err


def test_missing_lead_pair_fails(made, capsys):
    values = made / "work" / "supplyground" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("s22,ff_cold lgnd=20p lsup=0.5n,")))
    status, output = generate(made)
    assert status == 2 and not output.exists()
    assert "row s22 has no figure at ff_cold, lsup 0.5 nH, lgnd 20 pH" in capsys.readouterr().err


def test_wrong_view_fails(made, capsys):
    bench_run(made / "work" / "extracted", "sp", "tt", "schematic")
    status, _ = generate(made)
    assert status == 2
    assert "lna_core, lna_bias not extracted" in capsys.readouterr().err


def test_crashed_schematic_run_fails(made, capsys):
    (made / "work" / "schematic" / "command.txt").write_text("signoff sim ...\nexit 1\n")
    (made / "work" / "schematic" / "signoff.log").write_text("error: ngspice stopped\n")
    status, _ = generate(made)
    assert status == 2
    assert "named no missed row" in capsys.readouterr().err


def test_failed_signoff_run_is_written_and_fails(made):
    report = made / "work" / "extracted" / "report.json"
    data = json.loads(report.read_text())
    data["verdict"] = "FAIL"
    data["checks"]["spec"]["items"][0]["status"] = "fail"
    report.write_text(json.dumps(data))
    status, output = generate(made)
    assert status == 1
    text = output.read_text()
    assert "| SIGNOFF FAIL, failed: spec s21 |" in text
    assert "| 14 | 14.01 | 14.02 | 14.03 | 14.04 | missed |" in text
