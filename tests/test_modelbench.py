import re
from pathlib import Path

import numpy as np
import pytest

from onelna import modelbench
from onelna.modelbench import BenchError
from onelna.rawfile import RawFileError
from support import write

ROOT = Path(__file__).resolve().parent.parent


def operating_point(path, values):
    vectors = [(name, "voltage" if name.startswith("v(") else "current", np.array([value]))
               for name, value in values.items()]
    return write(path, [("Operating Point", vectors)])


# Decks

def test_render_fills_every_placeholder():
    assert modelbench.render("a @ONE@ b @TWO@ @vrf[sin]", {"ONE": 1, "TWO": "x"}) == "a 1 b x @vrf[sin]"


@pytest.mark.parametrize("values", [{"ONE": 1}, {"ONE": 1, "TWO": 2, "THREE": 3}])
def test_render_refuses_a_missing_or_unused_value(values):
    with pytest.raises(BenchError):
        modelbench.render("@ONE@ @TWO@", values)


def test_every_deck_has_a_title_and_the_includes():
    decks = sorted((ROOT / "benches" / "model").glob("*.sp"))
    assert {deck.stem for deck in decks} == {"full", "core", "sp", "noise", "tran"}
    for deck in decks:
        text = deck.read_text()
        assert text.splitlines()[0].startswith("onelna model:")
        assert "INCLUDES" in modelbench.placeholders(text)
        assert re.search(r"^\.end\s*$", text, re.M)


def test_top_is_the_top_cell_laid_out_flat():
    top = modelbench.top_netlist("lna_bias_plain").splitlines()
    _, body = modelbench.subcircuit_lines(ROOT / "spice/onelna.spice", "onelna")
    assert len(top) == len(body)
    words = [line.split() for line in top]
    assert not any("vss" in line for line in words)
    bias = [line for line in words if line[0] == "xbias"]
    assert bias == [["xbias", "vdd", "0", "bias_pd", "vb1", "vb2", "vc3", "lna_bias_plain"]]
    assert ["xcore", "in", "e1", "c2", "rfout", "vb1", "vb2", "vc3", "vdd", "vrf", "0", "lna_core"] in words


def test_top_needs_one_bias_instance(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt onelna rfin rfout vdd vss pd\nxcore a b lna_core\n.ends onelna\n")
    with pytest.raises(BenchError):
        modelbench.top_netlist("lna_bias", path)
    path.write_text(".subckt onelna rfin rfout vdd vss pd\nxcore a b lna_core\n")
    with pytest.raises(BenchError):
        modelbench.top_netlist("lna_bias", path)


def test_spiceinit_lists_the_kits_osdi(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    folder.mkdir(parents=True)
    (folder / "psp103.osdi").write_bytes(b"")
    text = modelbench.spiceinit(tmp_path)
    assert "set num_threads=1" in text.splitlines()
    assert f"osdi {folder / 'psp103.osdi'}" in text.splitlines()


def test_spiceinit_without_osdi(tmp_path):
    with pytest.raises(BenchError):
        modelbench.spiceinit(tmp_path)


@pytest.mark.parametrize("log", [
    "Error: no such vector v(xcore.b1)\n", "doAnalyses: TRAN:  Timestep too small\n",
    "Note: Transient op started\n", "Warning: source stepping failed\n",
])
def test_log_failures(log):
    with pytest.raises(BenchError):
        modelbench.check_log("run.log", "Circuit: onelna\n" + log + "Note: Simulation executed\n")


def test_clean_log():
    modelbench.check_log("run.log", "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


# Measurements

def core_runs(tmp_path, rfeed=1943.0, ib=7e-6, ie=5.53e-3, replica=4.6e-7, step_ib=6.5e-6, step_ie=5.18e-3):
    """Two DC runs of lna_core as the bench reads them, Rfeed known."""
    vb1 = 0.8236
    idle = {"v(xcore.b1)": vb1 - rfeed * ib, "i(vbase)": -(ib + replica), "i(vemitter)": ie}
    step = {"v(xcore.b1)": vb1 - rfeed * step_ib, "i(vbase)": -(step_ib + replica), "i(vemitter)": step_ie}
    folder = modelbench.Simulator(tmp_path, "", "")
    operating_point(tmp_path / "idle.raw", idle)
    operating_point(tmp_path / "step.raw", step)
    names = ["v(xcore.b1)", "i(vbase)", "i(vemitter)"]
    return folder.raw("idle.raw", names, "operating point"), folder.raw("step.raw", names, "operating point"), vb1


@pytest.mark.parametrize("rfeed", [1943.0, 19430.0, 500.0])
def test_feed_known_answer(tmp_path, rfeed):
    idle, step, vb1 = core_runs(tmp_path, rfeed=rfeed)
    measured, ib1, ic1 = modelbench.measure_feed(idle, step, vb1)
    assert measured == pytest.approx(rfeed, rel=1e-9)
    assert ib1 == pytest.approx(7e-6, rel=1e-9)
    assert ic1 == pytest.approx(5.53e-3 - 7e-6, rel=1e-9)


def test_feed_that_does_not_move(tmp_path):
    idle, step, vb1 = core_runs(tmp_path, step_ib=7e-6)
    with pytest.raises(BenchError):
        modelbench.measure_feed(idle, step, vb1)


def test_feed_with_a_wrong_sign(tmp_path):
    idle, step, vb1 = core_runs(tmp_path, rfeed=-1943.0)
    with pytest.raises(BenchError):
        modelbench.measure_feed(idle, step, vb1)


def ac_point(frequency, values):
    vectors = [("frequency", "frequency", np.array([frequency], dtype=complex))]
    vectors += [(name, "voltage", np.array([value], dtype=complex)) for name, value in values.items()]
    return [("AC Analysis", vectors)]


def test_feed_impedance_leaves_out_the_rfeed_branch(tmp_path):
    # 1 A into vb1: 40 ohm behind vb1, and Rfeed into a 3 kohm base
    feed, rfeed, base = 40.0, 1943.0, 3000.0
    total = 1 / (1 / feed + 1 / (rfeed + base))
    write(tmp_path / "feed.raw", ac_point(10.0, {"v(vb1)": total, "v(xcore.b1)": total * base / (rfeed + base)}))
    data = modelbench.Simulator(tmp_path, "", "").raw("feed.raw", ["frequency", "v(vb1)", "v(xcore.b1)"], "ac")
    assert modelbench.measure_feed_impedance(data, rfeed) == pytest.approx(feed, rel=1e-9)


def test_series_resistance_known_answer(tmp_path):
    # 1 V on e1, b1 held by the feed at 0.02 V: vbe = -0.98 V
    vt = modelbench.model.thermal_voltage(27.0)
    ic1, series = 5.5e-3, 1.4
    terminal = 1 / (vt / ic1 + series)
    write(tmp_path / "gm.raw", ac_point(5e8, {"v(xcore.b1)": 0.02, "i(vcollector)": terminal * 0.98}))
    data = modelbench.Simulator(tmp_path, "", "").raw("gm.raw", ["frequency", "v(xcore.b1)", "i(vcollector)"], "ac")
    assert modelbench.measure_series(data, ic1, 27.0) == pytest.approx(series, rel=1e-9)


def knee_sweep(path, collector, current):
    vectors = [("v(c2)", "voltage", np.asarray(collector)), ("i(vcollector)", "current", -np.asarray(current))]
    return write(path, [("DC transfer characteristic", vectors)])


def test_knee_known_answer(tmp_path):
    collector = np.arange(1.8, 0.3, -0.005)
    current = 5.5e-3 * np.clip((collector - 0.6) / 0.2, 0, 1)
    knee_sweep(tmp_path / "knee.raw", collector, current)
    data = modelbench.Simulator(tmp_path, "", "").raw("knee.raw", ["v(c2)", "i(vcollector)"], "dc")
    assert modelbench.measure_knee(data) == pytest.approx(0.78, abs=1e-9)


def test_knee_that_never_falls(tmp_path):
    collector = np.arange(1.8, 0.3, -0.005)
    knee_sweep(tmp_path / "knee.raw", collector, np.full(collector.size, 5.5e-3))
    data = modelbench.Simulator(tmp_path, "", "").raw("knee.raw", ["v(c2)", "i(vcollector)"], "dc")
    with pytest.raises(BenchError):
        modelbench.measure_knee(data)


def test_transfer_reads_the_differences(tmp_path):
    write(tmp_path / "s.raw", ac_point(6.985e9, {
        "v(xcore.b1)": 0.3 + 0.1j, "v(e1)": 0.05j, "v(rfout)": -1 + 2j, "v(c2)": 2 + 4j}))
    names = ["frequency", "v(xcore.b1)", "v(e1)", "v(rfout)", "v(c2)"]
    data = modelbench.Simulator(tmp_path, "", "").raw("s.raw", names, "ac")
    assert modelbench.transfer(data) == (0.3 + 0.05j, -1 + 2j, 2 + 4j)


def test_transfer_at_the_wrong_frequency(tmp_path):
    write(tmp_path / "s.raw", ac_point(7e9, {"v(xcore.b1)": 1, "v(e1)": 0, "v(rfout)": 1, "v(c2)": 1}))
    names = ["frequency", "v(xcore.b1)", "v(e1)", "v(rfout)", "v(c2)"]
    data = modelbench.Simulator(tmp_path, "", "").raw("s.raw", names, "ac")
    with pytest.raises(BenchError):
        modelbench.transfer(data)


def harmonic_points(frequencies, vbe):
    vectors = [("frequency", "frequency", np.asarray(frequencies, dtype=complex))]
    vectors.append(("v(xcore.b1)", "voltage", np.asarray(vbe, dtype=complex) + 0.1j))
    vectors.append(("v(e1)", "voltage", np.full(len(frequencies), 0.1j)))
    return [("AC Analysis", vectors)]


def test_harmonic_transfer_drops_the_fundamental(tmp_path):
    vbe = [-2.5 - 0.4j, -1.7 - 0.6j, -2.4 - 1.8j, -4.5 - 1.8j]
    write(tmp_path / "h.raw", harmonic_points(6.985e9 * np.arange(1, 5), vbe))
    data = modelbench.Simulator(tmp_path, "", "").raw("h.raw", ["frequency", "v(xcore.b1)", "v(e1)"], "ac")
    assert modelbench.harmonic_transfer(data) == pytest.approx(vbe[1:], rel=1e-12)


@pytest.mark.parametrize("frequencies", [
    6.985e9 * np.arange(1, 4), 6.985e9 * np.arange(1, 6), 6.985e9 * np.arange(2, 6), 7e9 * np.arange(1, 5),
])
def test_harmonic_transfer_at_the_wrong_frequencies(tmp_path, frequencies):
    write(tmp_path / "h.raw", harmonic_points(frequencies, np.ones(len(frequencies))))
    data = modelbench.Simulator(tmp_path, "", "").raw("h.raw", ["frequency", "v(xcore.b1)", "v(e1)"], "ac")
    with pytest.raises(BenchError):
        modelbench.harmonic_transfer(data)


# Raw files that cannot be used

def test_missing_raw_file(tmp_path):
    with pytest.raises(RawFileError):
        modelbench.Simulator(tmp_path, "", "").raw("none.raw", ["v(vb1)"], "operating point")


def test_missing_vector(tmp_path):
    operating_point(tmp_path / "op.raw", {"v(vb1)": 0.8})
    with pytest.raises(RawFileError):
        modelbench.Simulator(tmp_path, "", "").raw("op.raw", ["v(vb1)", "v(xcore.b1)"], "operating point")


def test_nan_vector(tmp_path):
    operating_point(tmp_path / "op.raw", {"v(vb1)": float("nan")})
    with pytest.raises(BenchError):
        modelbench.Simulator(tmp_path, "", "").raw("op.raw", ["v(vb1)"], "operating point")


def test_wrong_analysis(tmp_path):
    operating_point(tmp_path / "op.raw", {"v(vb1)": 0.8})
    with pytest.raises(BenchError):
        modelbench.Simulator(tmp_path, "", "").raw("op.raw", ["v(vb1)"], "ac")


def test_command_outside_signoff_fails(cli, tmp_path):
    result = cli("modelbench", "--no-transistors")
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


def test_command_with_a_missing_netlist_fails(cli, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "header.spice").write_text("* header\n")
    result = cli("modelbench", "--no-transistors", signoff_dir=tmp_path)
    assert result.returncode == 1
    assert "cells.spice" in result.stderr
