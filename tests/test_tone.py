import numpy as np
import pytest

from onelna import MeasurementError, rawfile, tone
from support import CASES

FREQUENCY = 6.985e9
PERIOD = 1 / FREQUENCY


def uneven_time(stop, largest_step, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05, 1.0, size=int(3 * stop / largest_step)) * largest_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_amplitude_and_phase_on_uneven_steps():
    time = uneven_time(30 * PERIOD, 2e-12)
    omega = 2 * np.pi * FREQUENCY
    signal = 0.7 + 0.3 * np.cos(omega * time + 0.7) + 0.05 * np.sin(2 * omega * time) + 0.01 * np.cos(3 * omega * time)
    result = tone.harmonics(time, signal, FREQUENCY, 10.3 * PERIOD, 27.9 * PERIOD)
    assert result[0].real == pytest.approx(0.7, abs=1e-4)
    assert abs(result[1] - 0.3 * np.exp(0.7j)) < 2e-4
    assert abs(result[2] - (-0.05j)) < 2e-4
    assert abs(result[3] - 0.01) < 2e-4


def test_sine_phase_sign():
    time = np.linspace(0, 10 * PERIOD, 2001)
    result = tone.tone(time, 2.0 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 2 * PERIOD, 9 * PERIOD)
    assert abs(result - (-2.0j)) < 1e-6


def test_dense_samples_do_not_weigh_more():
    # Half the record sampled 20 times more densely: a plain least-squares fit
    # would follow the dense half, whose amplitude differs.
    coarse = np.arange(0, 10 * PERIOD, PERIOD / 40)
    dense = np.arange(10 * PERIOD, 20 * PERIOD, PERIOD / 800)
    time = np.concatenate((coarse, dense, [20 * PERIOD]))
    amplitude = np.where(time < 10 * PERIOD, 1.0, 2.0)
    signal = amplitude * np.cos(2 * np.pi * FREQUENCY * time)
    result = tone.tone(time, signal, FREQUENCY, 0, 20 * PERIOD)
    assert abs(result) == pytest.approx(1.5, abs=0.02)


def test_ngspice_rc_record():
    (plot,) = rawfile.read(CASES / "rc_tran_binary.ngraw")
    time = plot["time"]
    assert np.ptp(np.diff(time)) > 1e-12
    source = tone.tone(time, plot["a"], 1e9, 2e-9, 4e-9)
    output = tone.tone(time, plot["b"], 1e9, 2e-9, 4e-9)
    assert abs(source - (-1j)) < 1e-6
    expected = 1 / (1 + 2j * np.pi * 1e9 * 100 * 1e-12)
    assert abs(output / source - expected) < 2e-3


def test_too_few_periods():
    time = np.linspace(0, 10 * PERIOD, 3001)
    with pytest.raises(MeasurementError, match="periods"):
        tone.tone(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, 2 * PERIOD, 3.5 * PERIOD)


def test_too_few_samples_per_period():
    time = np.linspace(0, 10 * PERIOD, 51)
    with pytest.raises(MeasurementError, match="coarse"):
        tone.tone(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, 0, 10 * PERIOD)


def test_window_outside_record():
    time = np.linspace(0, 10 * PERIOD, 3001)
    with pytest.raises(MeasurementError, match="outside"):
        tone.tone(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, 5 * PERIOD, 11 * PERIOD)


def test_nan_fails():
    time = np.linspace(0, 10 * PERIOD, 3001)
    signal = np.cos(2 * np.pi * FREQUENCY * time)
    signal[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        tone.tone(time, signal, FREQUENCY, 0, 10 * PERIOD)
