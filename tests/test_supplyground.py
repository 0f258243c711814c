import shutil
from pathlib import Path

import pytest

from onelna import supplyground
from onelna.runs import read_values
from onelna.supplyground import Figure, KMinimum, Point, Sweep, SweepError
from support import CASES

RUN = CASES / "supplyground_run"
CORNERS = ("tt", "ss_hot")
SUPPLY = ("1p", "0.3n", "2n", "5n")
GROUND = ("1p", "50p")
S21 = Figure("s21", "S21", minimum=11, unit="dB")
S22 = Figure("s22", "S22", maximum=-8, unit="dB")


def case_sweep(out=RUN):
    return Sweep(CORNERS, SUPPLY, GROUND, schematic=True, jobs=4, out=str(out))


def case_points(row):
    return supplyground.grid(read_values(RUN / "spec" / "values.csv"), row, CORNERS, SUPPLY, GROUND)


def test_inductance_text():
    assert supplyground.henries("0.1n") == pytest.approx(1e-10)
    assert supplyground.henries("100p") == pytest.approx(1e-10)
    assert supplyground.henries("2") == 2.0
    assert supplyground.henry_text("0.3n") == "0.3 nH" and supplyground.henry_text("1p") == "1 pH"
    for text in ("", "1x", "n", "1meg", "-1n"):
        with pytest.raises(SweepError, match="cannot read the inductance"):
            supplyground.henries(text)


def test_sweep_leads_rise_and_do_not_repeat():
    assert Sweep(supply=("2n", "1p", "0.3n")).supply == ("1p", "0.3n", "2n")
    with pytest.raises(SweepError, match="repeats"):
        Sweep(ground=("100p", "0.1n"))
    with pytest.raises(SweepError, match="no lgnd values"):
        Sweep(ground=())


def test_command():
    command = Sweep(("tt",), ("1p", "2n"), ("1p", "50p"), schematic=True, jobs=4, out="/tmp/sg_x").command()
    assert command == ["signoff", "sim", "signoff/onelna.toml", "sp", "stab", "--schematic", "--corner", "tt",
                       "--samples", "0", "--at", "lsup=1p,2n", "--at", "lgnd=1p,50p", "-j", "4", "--out", "/tmp/sg_x"]
    assert "--schematic" not in Sweep().command()


def test_limits_from_the_configuration():
    figures = {figure.row: figure for figure in supplyground.load_figures()}
    assert list(figures) == ["s21", "s11", "s22", "stab_k", "peak_excess"]
    assert (figures["s21"].minimum, figures["s21"].maximum) == (11, None)
    assert (figures["s11"].minimum, figures["s11"].maximum) == (None, -8)
    assert (figures["stab_k"].minimum, figures["peak_excess"].maximum) == (1.0, 1.0)


def test_grid_in_sweep_order():
    points = case_points("s21")
    assert len(points) == 16
    assert list(points)[:3] == [Point("tt", "1p", "1p"), Point("tt", "1p", "50p"), Point("tt", "0.3n", "1p")]
    assert points[Point("ss_hot", "2n", "1p")] == 10.5


def test_worst_in_both_orders():
    # s11: the worst is the first point, s22: the last
    s11 = Figure("s11", "S11", maximum=-8, unit="dB")
    assert supplyground.worst(case_points("s11"), s11) == (Point("tt", "1p", "1p"), -9.0)
    assert supplyground.worst(case_points("s22"), S22) == (Point("ss_hot", "5n", "50p"), -7.5)
    assert supplyground.worst(case_points("s21"), S21) == (Point("ss_hot", "2n", "1p"), 10.5)
    both = {Point("tt", "1p", "1p"): 12.0, Point("tt", "2n", "1p"): 11.5}
    assert supplyground.worst(both, S21) == (Point("tt", "2n", "1p"), 11.5)
    assert supplyground.worst(dict(reversed(both.items())), S21) == (Point("tt", "2n", "1p"), 11.5)
    with pytest.raises(SweepError, match="no figures"):
        supplyground.worst({}, S21)


def test_first_failure_in_the_middle():
    # ss_hot with lgnd 1p: 12.6, 12.2, 10.5, then 11.25 passes again and does not count
    points = case_points("s21")
    assert supplyground.largest_held(supplyground.by_supply(points, "1p"), S21) == ("0.3n", ["2n"])
    assert supplyground.largest_held(supplyground.by_ground(points), S21) == (None, ["1p"])
    assert supplyground.held_text("0.3n", ["2n"], SUPPLY) == "0.3 nH (2 nH fails)"
    assert supplyground.held_text(None, ["1p"], GROUND) == "none (1 pH fails)"


def test_nothing_fails():
    s11 = Figure("s11", "S11", maximum=-8, unit="dB")
    points = case_points("s11")
    assert supplyground.largest_held(supplyground.by_supply(points, "1p"), s11) == ("5n", [])
    assert supplyground.largest_held(supplyground.by_ground(points), s11) == ("50p", [])
    assert supplyground.held_text("5n", [], SUPPLY) == "every swept value"


def test_everything_fails():
    k = Figure("stab_k", "K", minimum=1)
    points = case_points("stab_k")
    assert supplyground.largest_held(supplyground.by_supply(points, "1p"), k) == (None, list(SUPPLY))
    assert supplyground.largest_held(supplyground.by_ground(points), k) == (None, list(GROUND))
    assert supplyground.held_text(None, list(SUPPLY), SUPPLY) == "none (every swept value fails)"


def test_leads_are_taken_in_rising_order():
    # unsorted keys, and a value at the limit holds
    by_lead = {"5n": [10.0], "1p": [12.0], "0.5n": [11.0], "0.1n": [11.5]}
    assert supplyground.largest_held(by_lead, S21) == ("0.5n", ["5n"])
    by_lead = {"2n": [11.0, 9.0], "3n": [12.0], "1n": [11.0, 12.0]}
    assert supplyground.largest_held(by_lead, S21) == ("1n", ["2n"])
    assert supplyground.held_text("1n", ["2n", "3n", "5n"], SUPPLY) == "1 nH (2 nH, 3 nH and 5 nH fail)"
    with pytest.raises(SweepError, match="no figures of s21 at 2n"):
        supplyground.largest_held({"1n": [12.0], "2n": []}, S21)
    with pytest.raises(SweepError, match="no leads"):
        supplyground.largest_held({}, S21)


def test_case_run_end_to_end():
    result = supplyground.read_sweep(case_sweep())
    assert result.outcome == "exit 1, missed: peak_excess, s21, s22, stab_k"
    assert result.command.startswith("signoff sim signoff/onelna.toml sp stab --schematic")
    lines = {line.figure.row: line for line in result.lines}
    assert lines["s22"].supply == ("5n", []) and lines["s22"].ground == ("1p", ["50p"])
    assert lines["peak_excess"].supply == (None, ["1p"]) and lines["peak_excess"].worst == Point("tt", "1p", "1p")
    assert result.k_minimum == KMinimum(Point("ss_hot", "0.3n", "50p"), 0.55, 2.5e9)

    text = "\n".join(supplyground.section(result, "C"))
    assert text.startswith("## Supply and ground\n")
    assert "lsup (1 pH, 0.3 nH, 2 nH and 5 nH)\nand lgnd (1 pH and 50 pH) at tt and ss_hot" in text
    assert "as schematics" in text and "come from that run,\n`signoff sim" in text
    assert ("| S21 at 6.985 GHz | >= 11 dB | 10.5 dB | ss_hot, lsup 2 nH, lgnd 1 pH | 0.3 nH (2 nH fails) | "
            "none (1 pH fails) |") in text
    assert "| S11, worst in band | <= -8 dB | -9 dB | tt, lsup 1 pH, lgnd 1 pH | every swept value | " in text
    assert ("| Rollett K, 10 MHz to 40 GHz | >= 1 | 0.55 | ss_hot, lsup 0.3 nH, lgnd 50 pH | "
            "none (every swept value fails) | none (every swept value fails) |") in text
    assert "K is smallest at ss_hot with lsup 0.3 nH and lgnd 50 pH, where it falls to 0.55 at 2.5 GHz." in text
    assert "last point" not in text


def test_minimum_at_the_top_of_the_sweep():
    result = supplyground.read_sweep(case_sweep())
    result.k_minimum = KMinimum(Point("tt", "1p", "1p"), 11.97, 40.041e9)
    assert "That is the last point of the sweep" in "\n".join(supplyground.section(result, "C"))


@pytest.fixture
def copied(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


@pytest.mark.parametrize("case, message", [
    ("supplyground_missing.csv", "row stab_k has no figure at ss_hot, lsup 5 nH, lgnd 50 pH"),
    ("supplyground_garbled.csv", "line 39: cannot read"),
])
def test_bad_values_fail(copied, case, message):
    shutil.copy(CASES / case, copied / "spec" / "values.csv")
    with pytest.raises(SweepError, match=message):
        supplyground.read_sweep(case_sweep(copied))


def test_absent_values_fail(copied):
    (copied / "spec" / "values.csv").unlink()
    with pytest.raises(SweepError, match="no values file"):
        supplyground.read_sweep(case_sweep(copied))


def test_sweep_wider_than_the_run_fails():
    sweep = Sweep(CORNERS, SUPPLY + ("10n",), GROUND, schematic=True, out=str(RUN))
    with pytest.raises(SweepError, match="row s21 has no figure at tt, lsup 10 nH, lgnd 1 pH and 3 more"):
        supplyground.read_sweep(sweep)
    sweep = Sweep(CORNERS, SUPPLY[:-1], GROUND, schematic=True, out=str(RUN))
    with pytest.raises(SweepError, match="row s21 has a figure at .* lsup 5 nH, lgnd 1 pH, outside the sweep"):
        supplyground.read_sweep(sweep)


@pytest.mark.parametrize("line, message", [
    ("s21,tt lsup=1p,12.0,dB,schematic", "row s21 at tt sets lsup, expected lsup and lgnd"),
    ("s21,tt,12.0,dB,schematic", "row s21 at tt sets no lead, expected lsup and lgnd"),
    ("s21,tt lgnd=1p lsup=1p vdd=1.8,12.0,dB,schematic", "sets lgnd, lsup, vdd"),
    ("s21,tt lgnd=1p lsup=1p sample 1,12.0,dB,schematic", "mismatch sample 1"),
])
def test_other_conditions_fail(copied, line, message):
    values = copied / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    with pytest.raises(SweepError, match=message):
        supplyground.read_sweep(case_sweep(copied))


def test_crashed_run_fails(copied):
    (copied / "command.txt").write_text("signoff sim ...\nexit 1\n")
    (copied / "signoff.log").write_text("error: ngspice stopped\n")
    with pytest.raises(SweepError, match="named no missed row"):
        supplyground.read_sweep(case_sweep(copied))


def test_wrong_view_fails(copied):
    with pytest.raises(SweepError, match="figures on the schematic netlist"):
        supplyground.read_sweep(Sweep(CORNERS, SUPPLY, GROUND, out=str(copied)))
    cells = copied / "spec" / "sp" / "tt_lgnd_1p_lsup_1p" / "cells.spice"
    cells.write_text(cells.read_text().replace("* lna_core\n", "* lna_core, extracted by Magic\n"))
    with pytest.raises(SweepError, match="lna_core not schematic"):
        supplyground.read_sweep(case_sweep(copied))


def test_k_minimum_must_match_its_run(copied):
    folder = copied / "spec" / "stab" / "ss_hot_lgnd_50p_lsup_0.3n"
    post = folder / "post.log"
    post.write_text(post.read_text().replace("k_min = 0.55", "k_min = 0.56"))
    with pytest.raises(SweepError, match="k_min = 0.56, values.csv 0.55"):
        supplyground.read_sweep(case_sweep(copied))

    post.write_text("k_min = 0.55\n")
    with pytest.raises(SweepError, match="no k_min and k_min_freq_hz"):
        supplyground.read_sweep(case_sweep(copied))

    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(".param lsup=0.3n\n.end", ".end"))
    with pytest.raises(SweepError, match="run.sp sets .*'lsup': '0.5n'"):
        supplyground.read_sweep(case_sweep(copied))

    folder.rename(folder.with_name("ss_hot_lgnd_50p_lsup_0.4n"))
    with pytest.raises(SweepError, match="no stab run at ss_hot, lsup 0.3 nH, lgnd 50 pH"):
        supplyground.read_sweep(case_sweep(copied))


# An extracted sweep as make datasheet leaves it, for tests/test_datasheet.py.

def write_sweep(sweep, k_point, s21_fail=None):
    """SWEEP's out folder with smooth figures, K smallest at K_POINT and S21 at 9 dB at S21_FAIL."""
    run = Path(sweep.out)
    netlist = "schematic" if sweep.schematic else "configured"
    defaults = {"s21": 14.0, "s11": -14.0, "s22": -12.0, "stab_k": 4.0, "peak_excess": 0.25}
    points = [Point(corner, lsup, lgnd) for corner in sweep.corners for lsup in sweep.supply for lgnd in sweep.ground]
    lines = ["row,where,value,unit,netlist"]
    for row, default in defaults.items():
        for number, point in enumerate(points):
            value = default + 0.001 * number
            if row == "stab_k" and point == k_point:
                value = 1.5
            if row == "s21" and point == s21_fail:
                value = 9.0
            lines.append(f"{row},{point.corner} lgnd={point.ground} lsup={point.supply},{value!r},,{netlist}")
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")

    cells = (RUN / "spec" / "sp" / "tt_lgnd_1p_lsup_1p" / "cells.spice").read_text()
    if not sweep.schematic:
        cells = cells.replace("* lna_core\n", "* lna_core, extracted by Magic\n")
        cells = cells.replace("* lna_bias\n", "* lna_bias, extracted by Magic\n")
    for bench in supplyground.BENCHES:
        folder = run / "spec" / bench / k_point.folder()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(cells)
    folder = run / "spec" / "stab" / k_point.folder()
    (folder / "run.sp").write_text(f".param lgnd={k_point.ground}\n.param lsup={k_point.supply}\n")
    (folder / "post.log").write_text("k_min = 1.5\nk_min_freq_hz = 3.25e9\n")

    status = 1 if s21_fail else 0
    (run / "command.txt").write_text(f"{' '.join(sweep.command())}\nexit {status}\n")
    (run / "signoff.log").write_text("row s21, missed on the extracted layout\n" if s21_fail else "")
    return run
