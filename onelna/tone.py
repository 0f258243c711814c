"""Complex amplitude of a tone in a transient record, by least-squares projection."""

import numpy as np

from onelna import MeasurementError

MIN_PERIODS = 2.0
MIN_POINTS_PER_CYCLE = 4


def window(t, y, t_start, t_stop):
    """Samples of y in [t_start, t_stop], with both edges added by linear interpolation."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasurementError(f"time and signal differ in shape: {t.shape} and {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("time or signal holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    if not t_start < t_stop:
        raise MeasurementError(f"window {t_start:g} to {t_stop:g} s is empty")
    if t.size < 2 or t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError(
            f"window {t_start:g} to {t_stop:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)"
        )

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    keep = np.concatenate(([True], np.diff(times) > 0))
    return times[keep], values[keep]


def harmonics(t, y, frequency, t_start, t_stop, count=3):
    """Complex peak amplitudes [DC, H1, ..., Hcount] of y over [t_start, t_stop].

    y(t) is fitted as DC + sum Re(A_n exp(j n w t)). Each sample is weighted by the time it
    stands for (trapezoid rule), so uneven steps from the simulator do not bias the fit.
    """
    if frequency <= 0:
        raise MeasurementError(f"tone frequency must be positive, got {frequency}")
    if count < 1:
        raise MeasurementError("at least the fundamental must be fitted")
    times, values = window(t, y, t_start, t_stop)

    period = 1.0 / frequency
    periods = (t_stop - t_start) / period
    if periods < MIN_PERIODS:
        raise MeasurementError(f"window holds {periods:.2f} periods, need {MIN_PERIODS:g} or more")
    largest_step = np.max(np.diff(times))
    if largest_step > period / (MIN_POINTS_PER_CYCLE * count):
        raise MeasurementError(
            f"time step up to {largest_step:.3g} s is too coarse for {count} harmonics "
            f"of a {period:.3g} s period"
        )

    steps = np.diff(times)
    weights = np.zeros_like(times)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps

    phase = 2 * np.pi * frequency * times
    columns = [np.ones_like(times)]
    for order in range(1, count + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.stack(columns, axis=1)
    root = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("tone fit is singular")

    amplitudes = np.empty(count + 1, dtype=complex)
    amplitudes[0] = solution[0]
    amplitudes[1:] = solution[1::2] - 1j * solution[2::2]
    return amplitudes


def tone(t, y, frequency, t_start, t_stop, count=3):
    """Complex peak amplitude A of the fundamental, with y = Re(A exp(j w t)) + ..."""
    return harmonics(t, y, frequency, t_start, t_stop, count)[1]
