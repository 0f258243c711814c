import re
from pathlib import Path

import numpy as np
import pytest

from onelna import MeasurementError, switching
from support import figures, write, write_tran

IDLE = 5.5e-3
TAU = 10e-9


def logic_step(time, at, high=1.2):
    return np.clip((time - at) / 1e-9, 0.0, 1.0) * high


def logic_pulse(time, rise, fall, high=1.2):
    return logic_step(time, rise, high) - logic_step(time, fall, high)


def decay(time, at, tau=TAU):
    return np.where(time < at, IDLE, IDLE * np.exp(-(time - at) / tau))


# Turn-off

def off_record(folder, edge=1.0e-6):
    time = np.arange(0, 1.6e-6, 0.5e-9)
    write_tran(folder / "off.raw", time, {
        "icore": decay(time, edge + 0.5e-9), "v(core_off)": logic_step(time, edge),
    })


def test_turn_off_known_answer(tmp_path, cli):
    off_record(tmp_path)
    run = cli("switching", "off", "--after", 0.9e-6, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    # the current falls from 0.5 ns after the edge, which is also where the edge
    # passes half its swing, and reaches 1% of idle after ln(100) time constants
    expected = TAU * np.log(100)
    assert figures(run.stdout)["t_off_us"] == pytest.approx(1e6 * expected, rel=0.02)


def test_turn_off_fails_when_the_core_stays_on(tmp_path, cli):
    time = np.arange(0, 1.6e-6, 0.5e-9)
    write_tran(tmp_path / "off.raw", time, {
        "icore": np.full_like(time, IDLE), "v(core_off)": logic_step(time, 1e-6),
    })
    run = cli("switching", "off", "--after", 0.9e-6, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "not below" in run.stderr


def test_turn_off_fails_without_an_edge(tmp_path, cli):
    off_record(tmp_path)
    run = cli("switching", "off", "--after", 1.2e-6, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "no rising crossing" in run.stderr


def test_turn_off_fails_on_a_missing_vector(tmp_path, cli):
    off_record(tmp_path)
    path = tmp_path / "off.raw"
    path.write_bytes(path.read_bytes().replace(b"v(core_off)", b"v(core_of2)"))
    run = cli("switching", "off", "--after", 0.9e-6, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "core_off" in run.stderr


# Overlap

def test_overlap_counts_only_the_common_part():
    time = np.linspace(0, 10, 11)
    switch = np.where(time >= 5, 1.0, 0.0)
    current = np.maximum(0, 8 - time)
    # the switch is above 0.5 from 4.5, the current above 0.5 until 7.5
    assert switching.overlap_time(time, switch, current, 0.5, 0.5) == pytest.approx(3.0)
    # in a single step, one rising and one falling piece overlap by their common part
    assert switching.overlap_time([0, 1], [0, 1], [1, 0], 0.25, 0.5) == pytest.approx(0.25)


# Mode changes

def mode_record(folder, bypass_ready=2.25e-6, gain_ready=3.9e-6, ready_share=0.99, peak=1.3,
                switch_early=0.0):
    time = np.arange(0, 6e-6, 1e-9)
    byp = logic_pulse(time, 2.0e-6, 3.0e-6)
    ready = (logic_step(time, 0.85e-6) - logic_step(time, 2.1e-6) + logic_step(time, bypass_ready)
             - logic_step(time, 3.03e-6) + logic_step(time, gain_ready))
    core_off = 2.1e-6
    current = decay(time, core_off)
    # the core comes back from 3.1 us, at ready_share of its final value at gain_ready
    rate = -np.log(1 - ready_share) / (gain_ready - 3.1e-6)
    current = np.where(time > 3.1e-6, IDLE * (1 - np.exp(-rate * (time - 3.1e-6))), current)
    supply = current + 0.2e-3
    supply = np.where((time > 3.5e-6) & (time < 3.6e-6), peak * (IDLE + 0.2e-3), supply)
    switch = 1.8 * logic_pulse(time, 2.2e-6 - switch_early, 3.02e-6) / 1.2
    write_tran(folder / "mode.raw", time, {
        "icore": current, "isupply": supply, "v(byp)": byp, "v(ready)": ready, "v(xdut.sw)": switch,
    })


def test_mode_known_answers(tmp_path, cli):
    mode_record(tmp_path)
    run = cli("switching", "mode", "--settle", 1.9e-6, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert printed["t_byp_us"] == pytest.approx(0.25, abs=2e-3)
    assert printed["t_gain_us"] == pytest.approx(0.9, abs=2e-3)
    assert printed["ic1_ready_err_pct"] == pytest.approx(1.0, abs=0.05)
    assert printed["ipeak_ratio"] == pytest.approx(1.3, abs=1e-3)
    assert printed["overlap_ns"] == 0.0


def test_mode_overlap_when_the_switch_closes_early(tmp_path, cli):
    mode_record(tmp_path, switch_early=80e-9)
    run = cli("switching", "mode", "--settle", 1.9e-6, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    # the switch passes 0.9 V at 2.1205 us, the current falls below 1% at 2.14605 us
    assert figures(run.stdout)["overlap_ns"] == pytest.approx(25.55, abs=0.1)


def test_mode_fails_when_ready_never_rises_in_bypass(tmp_path, cli):
    mode_record(tmp_path, bypass_ready=3.5e-6)
    run = cli("switching", "mode", "--settle", 1.9e-6, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""


# Supply sequences

def supply_records(folder, overlaps, stresses):
    time = np.arange(0, 3e-6, 1e-9)
    write_tran(folder / "idle.raw", np.arange(0, 1e-6, 10e-9), {"icore": np.full(100, IDLE)})
    plots = []
    for overlap, stress in zip(overlaps, stresses):
        # the core turns off at 1 us; the switch closes overlap before it is under 1%
        off_at = 1e-6 + TAU * np.log(100)
        plots.append(("Transient Analysis", [
            ("time", "time", time),
            ("icore", "voltage", decay(time, 1e-6)),
            ("v(vdd)", "voltage", np.full_like(time, 1.8)),
            ("v(xdut.sw)", "voltage", 1.8 * logic_step(time, off_at - overlap - 0.5e-9, 1.0)),
            ("v(xdut.xbyp.g1)", "voltage", 1.8 * logic_step(time, 1e-6, 1.0) + stress - 1.8),
            ("v(xdut.xbyp.s1)", "voltage", np.zeros_like(time)),
        ]))
    write(folder / "supply.raw", plots)


SUPPLY_ARGS = ("supply", "--cases", 2, "--pair", "xdut.xbyp.g1,xdut.xbyp.s1")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_supply_takes_the_worst_case_in_either_order(tmp_path, cli, order):
    overlaps, stresses = [0.0, 40e-9], [1.9, 2.3]
    supply_records(tmp_path, [overlaps[k] for k in order], [stresses[k] for k in order])
    run = cli("switching", *SUPPLY_ARGS, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert printed["overlap_ns"] == pytest.approx(40.0, abs=0.5)
    assert printed["vg_max_v"] == pytest.approx(2.3, abs=1e-6)


def test_supply_fails_on_a_missing_case(tmp_path, cli):
    supply_records(tmp_path, [0.0], [1.9])
    run = cli("switching", *SUPPLY_ARGS, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "expected 2 cases" in run.stderr


def test_supply_fails_on_a_garbled_pair(tmp_path, cli):
    supply_records(tmp_path, [0.0, 0.0], [1.9, 1.9])
    run = cli("switching", "supply", "--cases", 2, "--pair", "xdut.xbyp.g1", signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""


def test_supply_fails_on_a_garbled_file(tmp_path, cli):
    supply_records(tmp_path, [0.0, 0.0], [1.9, 1.9])
    path = tmp_path / "supply.raw"
    path.write_bytes(b"garbage" + path.read_bytes())
    run = cli("switching", *SUPPLY_ARGS, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""


def test_edge_time_needs_a_crossing():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        switching.edge_time(time, np.zeros_like(time), 0.5, rising=True)


# The output tone through the mode changes

FIN = 6.985e9
STEP = 6e-12


def tone_plot(envelope, stop, seed, controls):
    """A 6.985 GHz output of the given amplitude envelope, on a slightly uneven step."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(np.concatenate(([0.0], rng.uniform(0.8, 1.0, int(stop / (0.9 * STEP))) * STEP)))
    time = time[time <= stop]
    vectors = [("time", "time", time), ("v(rfout)", "voltage", envelope(time) * np.sin(2 * np.pi * FIN * time))]
    vectors += [(name, "voltage", values(time)) for name, values in controls.items()]
    return ("Transient Analysis", vectors)


def mode_rf_records(folder, down_peak=1.0, up_peak=1.1, final=1.0, level=0.1):
    """Into the bypass: level 0.1 V, a bump to DOWN_PEAK times it at 30 ns, then 0.046 in the bypass.
    Out of it: from 0.046 back to FINAL times the level, through a bump to UP_PEAK times it."""
    def bump(time, at, height):
        return (height - 1) * np.exp(-(((time - at) / 3e-9) ** 2))

    def into(time):
        gain = np.where(time < 40e-9, 1.0, np.where(time < 80e-9, 1.0 - (time - 40e-9) / 40e-9 * 0.954, 0.046))
        return level * (gain + bump(time, 30e-9, down_peak))

    def out_of(time):
        rising = np.clip((time - 100e-9) / 50e-9, 0.0, 1.0)
        return level * (0.046 + (final - 0.046) * rising + bump(time, 160e-9, up_peak))

    into_controls = {"v(core_off)": lambda t: logic_step(t, 20e-9), "v(sw_on)": lambda t: logic_step(t, 170e-9)}
    out_controls = {"v(core_off)": lambda t: 1.2 - logic_step(t, 45e-9), "v(sw_on)": lambda t: 1.2 - logic_step(t, 20e-9)}
    write(folder / "mode_rf.raw", [tone_plot(into, 250e-9, 1, into_controls),
                                   tone_plot(out_of, 300e-9, 2, out_controls)])


def run_mode_rf(cli, folder):
    return cli("switching", "rf", "--freq", FIN, "--reference", 10e-9, "--periods", 7, "--settled", 0.1,
               signoff_dir=folder)


def test_mode_rf_known_answer(tmp_path, cli):
    mode_rf_records(tmp_path, up_peak=1.2)
    run = run_mode_rf(cli, tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    # a 6 ns wide bump to 1.2 times the level, seen through windows of 1 ns
    assert printed["overshoot_db"] == pytest.approx(20 * np.log10(1.2), abs=0.05)
    assert printed["overshoot_up_db"] == printed["overshoot_db"]
    assert printed["overshoot_down_db"] == pytest.approx(0.0, abs=0.02)
    assert printed["bypass_level_db"] == pytest.approx(20 * np.log10(0.046), abs=0.05)
    assert abs(printed["settled_err_db"]) < 0.01


@pytest.mark.parametrize("down, up", [(1.3, 1.1), (1.1, 1.3)])
def test_mode_rf_takes_the_larger_overshoot_in_either_order(tmp_path, cli, down, up):
    mode_rf_records(tmp_path, down_peak=down, up_peak=up)
    run = run_mode_rf(cli, tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert printed["overshoot_db"] == pytest.approx(20 * np.log10(1.3), abs=0.05)
    assert printed["overshoot_down_db"] == pytest.approx(20 * np.log10(down), abs=0.05)
    assert printed["overshoot_up_db"] == pytest.approx(20 * np.log10(up), abs=0.05)


def test_mode_rf_fails_when_the_gain_mode_does_not_come_back(tmp_path, cli):
    mode_rf_records(tmp_path, final=0.9)
    run = run_mode_rf(cli, tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "ends -0.9" in run.stderr


def test_mode_rf_fails_on_a_missing_run(tmp_path, cli):
    mode_rf_records(tmp_path)
    data = (tmp_path / "mode_rf.raw").read_bytes()
    # keep the first plot only
    second = data.index(b"Title:", 10)
    (tmp_path / "mode_rf.raw").write_bytes(data[:second])
    run = run_mode_rf(cli, tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "expected two runs" in run.stderr


def test_mode_rf_fails_without_an_edge(tmp_path, cli):
    time = np.arange(0, 100e-9, STEP)
    flat = {"v(rfout)": 0.1 * np.sin(2 * np.pi * FIN * time), "v(core_off)": np.zeros_like(time),
            "v(sw_on)": np.zeros_like(time)}
    plot = ("Transient Analysis", [("time", "time", time)] + [(n, "voltage", v) for n, v in flat.items()])
    write(tmp_path / "mode_rf.raw", [plot, plot])
    run = run_mode_rf(cli, tmp_path)
    assert run.returncode != 0 and run.stdout == ""


# mode_rf drives core_off and sw_on with lna_ctrl's timing instead of running it

def deck_parameters(path):
    text = path.read_text()
    return {name: value for name, value in re.findall(r"\b(\w+)=(\S+)", " ".join(
        line for line in text.splitlines() if line.startswith(".param")))}


def test_mode_rf_edges_follow_lna_ctrl():
    root = Path(__file__).resolve().parent.parent
    rtl = (root / "rtl" / "lna_ctrl.sv").read_text()
    t_down = int(re.search(r"parameter\s+int\s+T_DOWN\s*=\s*(\d+)", rtl).group(1))
    parameters = deck_parameters(root / "benches" / "mode_rf.sp")
    assert int(parameters["t_down"]) == t_down
    # the mode bench's clock: a pulse of period 25 ns
    clock = re.search(r"^vclk .*pulse\(([^)]*)\)", (root / "benches" / "mode.sp").read_text(), re.M).group(1).split()
    assert clock[-1] == parameters["clock"] == "25n"
    # out of the bypass, core_off falls one clock after sw_on
    deck = (root / "benches" / "mode_rf.sp").read_text()
    core_off = re.search(r"alter @vcore_off\[pwl\] = \[ 0 \$logic_value (\S+)n", deck).group(1)
    sw_on = re.search(r"alter @vsw_on\[pwl\] = \[ 0 \$logic_value (\S+)n", deck).group(1)
    assert float(core_off) - float(sw_on) == pytest.approx(25.0)
