import numpy as np
import pytest

from onelna import touchstone
from onelna.runs import RunError
from onelna.touchstone import TouchstoneError
from support import write_sp

EXTRACTED_CELLS = """* The cells of bench stab
* lna_core, extracted by Magic
.subckt lna_core in e1 c2 out vb1 vb2 vc3 vdd vss
.ends
* lna_bias, extracted by Magic
.subckt lna_bias vdd vss pd vb1 vb2 vc3
.ends
"""
SCHEMATIC_CELLS = EXTRACTED_CELLS.replace(", extracted by Magic", "")
DECK = """* run at ss, 1.71 V, 85 C, res wcs, cap wcs, hbt wcs
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerHBT.lib hbt_wcs
.param lb_l=1.10n lb_q=12
.param le_l=0.17n le_q=9.5
lsup vsup vsup_l 0.5n
cpad_in rfin 0 30f
"""
COMMAND = "signoff sim signoff/onelna.toml stab sp --corner ss_hot --samples 0 -j 2 --out RUN"


def attenuator_s(frequency, resistance=50.0, z0=50.0):
    """Series resistor between the ports: S11 = R/(R + 2 z0), S21 = 2 z0/(R + 2 z0)."""
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = resistance / (resistance + 2 * z0)
    s[:, 0, 1] = s[:, 1, 0] = 2 * z0 / (resistance + 2 * z0)
    return s


def amplifier_s(frequency):
    """A lopsided two-port whose four entries all differ, so a swapped S12 and S21 shows."""
    x = frequency / 7e9
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2 - 0.1j * x
    s[:, 0, 1] = 1e-3 * x * np.exp(1j * x)
    s[:, 1, 0] = 5.0 * np.exp(-2j * x) / (1 + 0.1j * x)
    s[:, 1, 1] = -0.3 + 0.05j * x**2
    return s


def fake_run(folder, corner="ss_hot", cells=EXTRACTED_CELLS, frequency=None, s=None, raw=True):
    frequency = np.geomspace(10e6, 40e9, 200) if frequency is None else frequency
    s = amplifier_s(frequency) if s is None else s
    bench = folder / "spec" / "stab" / corner
    bench.mkdir(parents=True)
    (bench / "cells.spice").write_text(cells)
    (bench / "run.sp").write_text(DECK)
    if raw:
        write_sp(bench / "stab.raw", frequency, s)
    return frequency, s


def write_values(folder, s21_db, corner="ss_hot"):
    (folder / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\ns21,{corner},{float(s21_db)!r},dB,configured\n")
    (folder / "command.txt").write_text(f"{COMMAND}\nexit 0\n")


def s21_at_check(frequency, s):
    return 20 * np.log10(abs(touchstone.interpolate(frequency, s[:, 1, 0], touchstone.CHECK_FREQUENCY)))


def test_known_two_port_reads_back(tmp_path):
    frequency = np.array([1e9, 2e9, 5e9])
    s = attenuator_s(frequency)
    path = touchstone.write(tmp_path / "pad.s2p", frequency, s, ["corner tt: a 50 ohm series resistor"])
    net = touchstone.read(path)
    assert np.array_equal(net.f, frequency)
    assert np.allclose(net.s[:, 0, 0], 1 / 3, rtol=0, atol=1e-15)
    assert np.allclose(net.s[:, 1, 0], 2 / 3, rtol=0, atol=1e-15)
    assert "corner tt: a 50 ohm series resistor" in net.comments
    assert "# Hz S RI R 50" in path.read_text()


def test_full_precision_and_port_order(tmp_path):
    frequency = np.geomspace(10e6, 40e9, 57)
    s = amplifier_s(frequency)
    net = touchstone.read(touchstone.write(tmp_path / "amp.s2p", frequency, s, []))
    assert np.array_equal(net.f, frequency)
    assert np.array_equal(net.s, s)


def test_interpolation_known_answer():
    # a cubic is reproduced exactly by four points
    frequency = np.array([6.0e9, 6.5e9, 6.9e9, 7.2e9, 7.9e9, 9e9])
    x = frequency / 1e9
    values = (1 + 2j) * x**3 - 0.5 * x**2 + 3j * x + 4
    at = 6.985
    expected = (1 + 2j) * at**3 - 0.5 * at**2 + 3j * at + 4
    assert touchstone.interpolate(frequency, values, at * 1e9) == pytest.approx(expected, rel=1e-12)
    assert touchstone.interpolate(frequency, values, 7.2e9) == pytest.approx(values[3], rel=1e-12)


def test_interpolation_outside_the_sweep_fails():
    frequency = np.array([1e9, 2e9, 3e9, 4e9])
    with pytest.raises(TouchstoneError, match="outside"):
        touchstone.interpolate(frequency, np.ones(4), 6.985e9)


def test_convert_names_corner_view_and_commands(tmp_path):
    frequency, s = fake_run(tmp_path)
    path, written_f, written_s = touchstone.convert(tmp_path, "ss_hot", tmp_path / "s2p", COMMAND, "CONVERT")
    assert path.name == "onelna_ss_hot.s2p"
    net = touchstone.read(path)
    assert np.array_equal(net.f, frequency) and np.array_equal(net.s, s)
    comments = net.comments
    assert "corner ss_hot: ss, 1.71 V, 85 C, res wcs, cap wcs, hbt wcs" in comments
    assert "models: mos_ss hbt_wcs" in comments
    assert "view: lna_core extracted, lna_bias extracted" in comments
    assert "coils: lb_l=1.10n lb_q=12 le_l=0.17n le_q=9.5" in comments
    assert "bench: lsup vsup vsup_l 0.5n; cpad_in rfin 0 30f" in comments
    assert f"simulated by: {COMMAND}" in comments
    assert "converted by: CONVERT" in comments


def test_missing_raw_file_fails(tmp_path):
    fake_run(tmp_path, raw=False)
    with pytest.raises(TouchstoneError, match="cannot read raw file"):
        touchstone.convert(tmp_path, "ss_hot", tmp_path / "s2p", COMMAND, "CONVERT")


def test_missing_corner_fails(tmp_path):
    fake_run(tmp_path, corner="tt")
    with pytest.raises(RunError, match="no stab run at ss_hot"):
        touchstone.convert(tmp_path, "ss_hot", tmp_path / "s2p", COMMAND, "CONVERT")


def test_schematic_run_is_refused(tmp_path):
    fake_run(tmp_path, cells=SCHEMATIC_CELLS)
    with pytest.raises(TouchstoneError, match="lna_core, lna_bias not extracted"):
        touchstone.convert(tmp_path, "ss_hot", tmp_path / "s2p", COMMAND, "CONVERT")


def test_garbled_touchstone_fails(tmp_path):
    path = tmp_path / "bad.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.2 0.3\n")
    with pytest.raises(TouchstoneError, match="scikit-rf cannot read it"):
        touchstone.read(path)
    with pytest.raises(TouchstoneError, match="no Touchstone file"):
        touchstone.read(tmp_path / "absent.s2p")


def test_main_checks_s21_against_the_sp_bench(tmp_path, capsys):
    frequency, s = fake_run(tmp_path / "run")
    write_values(tmp_path / "run", s21_at_check(frequency, s))
    args = ["--reuse", "--run", str(tmp_path / "run"), "--output", str(tmp_path), "--corner", "ss_hot"]
    assert touchstone.main(args) == 0
    assert "from the sp bench (+0.00e+00 dB)" in capsys.readouterr().out

    write_values(tmp_path / "run", s21_at_check(frequency, s) + 0.02)
    assert touchstone.main(args) == 1
    assert "more than 0.01 dB" in capsys.readouterr().err


def test_main_fails_without_the_corner_in_values(tmp_path, capsys):
    frequency, s = fake_run(tmp_path / "run")
    write_values(tmp_path / "run", 14.0, corner="tt")
    args = ["--reuse", "--run", str(tmp_path / "run"), "--output", str(tmp_path), "--corner", "ss_hot"]
    assert touchstone.main(args) == 2
    assert "0 S21 figures at ss_hot" in capsys.readouterr().err


def test_main_fails_on_a_failed_simulation(tmp_path, capsys):
    fake_run(tmp_path / "run")
    write_values(tmp_path / "run", 14.0)
    (tmp_path / "run" / "command.txt").write_text(f"{COMMAND}\nexit 3\n")
    (tmp_path / "run" / "signoff.log").write_text("error: ngspice stopped\n")
    args = ["--reuse", "--run", str(tmp_path / "run"), "--output", str(tmp_path), "--corner", "ss_hot"]
    assert touchstone.main(args) == 2
    assert "exited with 3" in capsys.readouterr().err
