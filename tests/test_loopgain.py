import numpy as np
import pytest

from onelna import MeasurementError, loopgain
from support import figures, write


def two_pole(frequency, dc_gain, first_pole, second_pole, sign=1.0):
    s = 1j * frequency
    return sign * dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def exact_margin(dc_gain, first_pole, second_pole):
    """Unity crossing and phase margin of two_pole, solved directly."""
    # |T|^2 = 1: (1 + x/p1^2)(1 + x/p2^2) = A^2 with x = f^2
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole**2 + 1 / second_pole**2
    x = (-b + np.sqrt(b * b - 4 * a * (1 - dc_gain**2))) / (2 * a)
    crossing = np.sqrt(x)
    phase = -np.degrees(np.arctan(crossing / first_pole) + np.arctan(crossing / second_pole))
    return crossing, 180 + phase


def write_loop(path, frequency, gain):
    return write(path, [("AC Analysis", [
        ("frequency", "frequency", np.asarray(frequency, dtype=complex)),
        ("loop_gain", "voltage", np.asarray(gain, dtype=complex)),
    ])])


FREQUENCY = np.geomspace(1.0, 1e9, 361)


@pytest.mark.parametrize("second_pole, margin_low, margin_high", [(3e6, 55, 75), (3e5, 15, 35)])
def test_two_pole_known_answer(second_pole, margin_low, margin_high):
    gain = two_pole(FREQUENCY, 1000.0, 1e3, second_pole)
    result = loopgain.margins(FREQUENCY, gain)
    crossing, margin = exact_margin(1000.0, 1e3, second_pole)
    assert margin_low < margin < margin_high
    assert result["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert result["ugf_hz"] == pytest.approx(crossing, rel=5e-3)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=1e-3)


def test_margin_below_zero_past_minus_180():
    # Three poles: the phase passes -180 degrees before the crossing, so the
    # unwrapped phase must give a negative margin, not a wrapped positive one.
    gain = two_pole(FREQUENCY, 1000.0, 1e4, 1e4) / (1 + 1j * FREQUENCY / 1e4)
    result = loopgain.margins(FREQUENCY, gain)
    assert result["pm_deg"] < -20


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="not near 0"):
        loopgain.margins(FREQUENCY, two_pole(FREQUENCY, 1000.0, 1e3, 3e6, sign=-1.0))


def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="stays above 1"):
        loopgain.margins(FREQUENCY, two_pole(FREQUENCY, 1e9, 1e12, 1e13))
    with pytest.raises(MeasurementError, match="never crosses"):
        loopgain.margins(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e3, 1e6))


def test_cli(tmp_path, cli):
    write_loop(tmp_path / "loop.raw", FREQUENCY, two_pole(FREQUENCY, 1000.0, 1e3, 3e6))
    run = cli("loopgain", "loop.raw", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    crossing, margin = exact_margin(1000.0, 1e3, 3e6)
    assert printed["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert printed["ugf_hz"] == pytest.approx(crossing, rel=5e-3)
    assert printed["dc_gain_db"] == pytest.approx(60.0, abs=1e-3)


def test_cli_fails_on_nan(tmp_path, cli):
    gain = two_pole(FREQUENCY, 1000.0, 1e3, 3e6)
    gain[200] = np.nan
    write_loop(tmp_path / "loop.raw", FREQUENCY, gain)
    run = cli("loopgain", "loop.raw", signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "NaN" in run.stderr


def test_cli_fails_on_missing_vector(tmp_path, cli):
    path = write(tmp_path / "loop.raw", [("AC Analysis", [
        ("frequency", "frequency", FREQUENCY.astype(complex)),
        ("v(out)", "voltage", two_pole(FREQUENCY, 1000.0, 1e3, 3e6)),
    ])])
    run = cli("loopgain", path)
    assert run.returncode != 0 and run.stdout == ""
    assert "loop_gain" in run.stderr
