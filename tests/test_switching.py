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
