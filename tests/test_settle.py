import numpy as np
import pytest

from onelna import MeasurementError, settle
from support import figures, write_tran


def first_order(time, start, tau, initial, final):
    """Step response from INITIAL to FINAL at START with time constant TAU."""
    elapsed = np.clip(time - start, 0, None)
    return final + (initial - final) * np.exp(-elapsed / tau)


def uneven_time(stop, largest_step, seed=11):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.0, size=int(2 * stop / largest_step)) * largest_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def test_first_order_known_answer():
    # |y - final| = 2% of final after tau ln(50)
    time = uneven_time(40e-6, 5e-9)
    signal = first_order(time, 0.0, 1e-6, 0.0, 3e-3)
    result = settle.settling_time(time, signal, 0.0, 40e-6, 0.02)
    assert result == pytest.approx(1e-6 * np.log(50), rel=2e-3)


def test_falling_edge_and_window_start():
    time = uneven_time(40e-6, 5e-9)
    signal = first_order(time, 10e-6, 2e-6, 5e-3, 1e-3)
    result = settle.settling_time(time, signal, 10e-6, 40e-6, 0.02)
    # |4 mA e^(-t/tau)| = 20 uA at t = tau ln(200)
    assert result == pytest.approx(2e-6 * np.log(200), rel=2e-3)


def test_ringing_counts_the_last_exit():
    time = np.linspace(0, 20e-6, 200001)
    signal = 1.0 + 0.5 * np.exp(-time / 1e-6) * np.cos(2 * np.pi * time / 1e-6)
    result = settle.settling_time(time, signal, 0.0, 20e-6, 0.02)
    envelope_time = 1e-6 * np.log(25)
    assert envelope_time - 1e-6 < result <= envelope_time


def test_not_settled_fails():
    # A ramp still moves 2.6% of its mean over the last 5% of the window.
    time = np.linspace(0, 10e-6, 10001)
    signal = time / 10e-6
    with pytest.raises(MeasurementError, match="not settled"):
        settle.settling_time(time, signal, 0.0, 10e-6, 0.02)


def write_two_windows(path, first_tau, second_tau):
    time = uneven_time(60e-6, 10e-9)
    signal = np.where(
        time < 30e-6,
        first_order(time, 0.0, first_tau, 0.0, 2e-3),
        first_order(time, 30e-6, second_tau, 0.0, 2e-3),
    )
    return write_tran(path, time, {"ic1": signal})


@pytest.mark.parametrize("first_tau, second_tau", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_cli_worst_window_in_both_orders(tmp_path, cli, first_tau, second_tau):
    write_two_windows(tmp_path / "startup.raw", first_tau, second_tau)
    run = cli("settle", "startup.raw", "--signal", "ic1", "--tol", 0.02,
              "--window", 0, 29e-6, "--window", 30e-6, 60e-6, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["settle_us"] == pytest.approx(2 * np.log(50), rel=2e-3)


def test_cli_fails_on_missing_signal(tmp_path, cli):
    write_two_windows(tmp_path / "startup.raw", 1e-6, 1e-6)
    run = cli("settle", "startup.raw", "--signal", "ic3", "--tol", 0.02,
              "--window", 0, 30e-6, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "ic3" in run.stderr


def test_cli_fails_when_one_window_is_not_settled(tmp_path, cli):
    write_two_windows(tmp_path / "startup.raw", 1e-6, 100e-6)
    run = cli("settle", "startup.raw", "--signal", "ic1", "--tol", 0.02,
              "--window", 0, 29e-6, "--window", 30e-6, 60e-6, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "not settled" in run.stderr


def test_cli_fails_on_garbled_file(tmp_path, cli):
    path = write_two_windows(tmp_path / "startup.raw", 1e-6, 1e-6)
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:"))
    run = cli("settle", path, "--signal", "ic1", "--tol", 0.02, "--window", 0, 30e-6)
    assert run.returncode != 0 and run.stdout == ""
    assert "No. Points" in run.stderr or "no. points" in run.stderr
