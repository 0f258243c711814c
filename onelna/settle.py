"""Settling time of a transient signal within a relative tolerance of its final value."""

import argparse

import numpy as np

from onelna import MeasurementError, figure, resolve, run_cli
from onelna.rawfile import vectors
from onelna.tone import window

TAIL_FRACTION = 0.05
MIN_TAIL_SAMPLES = 3


def settling_time(t, y, start, stop, tolerance):
    """Time from START to the last exit of y from final +- tolerance |final| in [start, stop].

    The final value is the time-weighted mean over the last 5% of the window, and
    that tail must itself lie within the tolerance band.
    """
    if tolerance <= 0:
        raise MeasurementError(f"tolerance must be positive, got {tolerance}")
    times, values = window(t, y, start, stop)

    tail = times >= stop - TAIL_FRACTION * (stop - start)
    if np.count_nonzero(tail) < MIN_TAIL_SAMPLES:
        raise MeasurementError(
            f"last {TAIL_FRACTION:.0%} of window {start:g} to {stop:g} s holds "
            f"{np.count_nonzero(tail)} samples, need {MIN_TAIL_SAMPLES}"
        )
    final = np.trapezoid(values[tail], times[tail]) / (times[tail][-1] - times[tail][0])
    band = tolerance * abs(final)
    if band == 0:
        raise MeasurementError(f"final value in window {start:g} to {stop:g} s is zero")

    error = np.abs(values - final)
    if np.any(error[tail] > band):
        raise MeasurementError(
            f"not settled in window {start:g} to {stop:g} s: the last {TAIL_FRACTION:.0%} moves "
            f"{np.max(error[tail]) / abs(final):.3%} from its mean {final:.6g}"
        )

    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]

    # Band crossing between the last sample outside and the next one inside
    target = final + np.sign(values[last] - final) * band
    fraction = (target - values[last]) / (values[last + 1] - values[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelna.settle")
    parser.add_argument("raw", help="raw file of a transient run")
    parser.add_argument("--signal", required=True, help="vector to judge")
    parser.add_argument("--tol", type=float, required=True, help="relative tolerance, 0.02 for 2%%")
    parser.add_argument(
        "--window", type=float, nargs=2, action="append", required=True, metavar=("START", "STOP"),
        help="settling window in seconds, repeat for more",
    )
    args = parser.parse_args(argv)

    data = vectors(resolve(args.raw), ["time", args.signal])
    signal = data[args.signal]
    if np.iscomplexobj(signal):
        raise MeasurementError(f"{args.signal} is complex, expected a transient record")
    times = [settling_time(data["time"], signal, start, stop, args.tol) for start, stop in args.window]
    return [figure("settle_us", 1e6 * max(times))]


if __name__ == "__main__":
    raise SystemExit(run_cli(main))
