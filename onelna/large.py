"""Post step of the large benches: tone gain at -40 dBm and a large level, and cascode Vce swing."""

import argparse

import numpy as np

from onelna import MeasurementError, figure, resolve, run_cli
from onelna.rawfile import vectors
from onelna.tone import tone

SOURCE = "v(src)"
OUTPUT = "v(rfout)"
Q1_COLLECTOR = "v(xdut.xcore.e2)"
Q1_EMITTER = "v(xdut.e1)"
Q2_COLLECTOR = "v(xdut.c2)"
Q2_EMITTER = "v(xdut.xcore.e2)"

# The deck sets these levels. A source amplitude off by more than this fails the run.
PIN_SMALL_DBM = -40.0
PIN_LARGE_DBM = -19.0
PIN_TOLERANCE_DB = 0.01


def available_power_dbm(source_amplitude, z0):
    """Available power of a source with open-circuit peak amplitude Vs behind z0."""
    return 10.0 * np.log10(abs(source_amplitude) ** 2 / (8.0 * z0) / 1e-3)


def transducer_gain_db(output_amplitude, source_amplitude):
    """Gain into a z0 load from a z0 source: 20 log10(2 |Vout| / Vs)."""
    if abs(source_amplitude) == 0:
        raise MeasurementError("source amplitude is zero")
    return 20.0 * np.log10(2.0 * abs(output_amplitude) / abs(source_amplitude))


def tone_gain(data, frequency, t_start, t_stop, pin_dbm, z0):
    source = tone(data["time"], data[SOURCE], frequency, t_start, t_stop)
    output = tone(data["time"], data[OUTPUT], frequency, t_start, t_stop)
    level = available_power_dbm(source, z0)
    if abs(level - pin_dbm) > PIN_TOLERANCE_DB:
        raise MeasurementError(f"source gives {level:.3f} dBm, the record should be at {pin_dbm:g} dBm")
    return transducer_gain_db(output, source)


def vce_extremes(data, t_start, t_stop):
    """Largest and smallest Vce of Q1 and Q2 over the samples in [t_start, t_stop]."""
    time = data["time"]
    inside = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no samples in the Vce window")
    vce_q1 = data[Q1_COLLECTOR][inside] - data[Q1_EMITTER][inside]
    vce_q2 = data[Q2_COLLECTOR][inside] - data[Q2_EMITTER][inside]
    both = np.concatenate((vce_q1, vce_q2))
    if not np.all(np.isfinite(both)):
        raise MeasurementError("Vce holds NaN or infinity")
    return float(np.max(both)), float(np.min(both))


def read_record(path, names):
    data = vectors(path, ["time"] + names)
    for name, values in data.items():
        if np.iscomplexobj(values):
            raise MeasurementError(f"{path}: vector {name} is complex, expected a transient record")
    return data


def measure(small_path, large_path, frequency, first_period, last_period, z0=50.0,
            large_dbm=PIN_LARGE_DBM, with_vce=True):
    if not 0 <= first_period < last_period:
        raise MeasurementError(f"bad period window {first_period} to {last_period}")
    t_start = first_period / frequency
    t_stop = last_period / frequency

    names = [SOURCE, OUTPUT]
    small = read_record(small_path, names)
    if with_vce:
        names = names + [Q1_COLLECTOR, Q1_EMITTER, Q2_COLLECTOR]
    large = read_record(large_path, names)

    gain_small = tone_gain(small, frequency, t_start, t_stop, PIN_SMALL_DBM, z0)
    gain_large = tone_gain(large, frequency, t_start, t_stop, large_dbm, z0)
    result = {
        "gain_db": gain_small,
        "gain_large_db": gain_large,
        "gain_delta_db": abs(gain_small - gain_large),
    }
    if with_vce:
        result["vce_max_v"], result["vce_min_v"] = vce_extremes(large, t_start, t_stop)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelna.large")
    parser.add_argument("--m40", required=True, help="raw file of the -40 dBm transient")
    parser.add_argument("--m19", "--large", dest="large", required=True, help="raw file of the large-tone transient")
    parser.add_argument("--large-dbm", type=float, default=PIN_LARGE_DBM, help="its available power, dBm")
    parser.add_argument("--no-vce", dest="vce", action="store_false", help="no cascode Vce figures")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument(
        "--periods", type=int, nargs=2, required=True, metavar=("FIRST", "LAST"),
        help="measurement window in whole tone periods from t = 0",
    )
    parser.add_argument("--z0", type=float, default=50.0)
    args = parser.parse_args(argv)

    result = measure(resolve(args.m40), resolve(args.large), args.freq, *args.periods, z0=args.z0,
                     large_dbm=args.large_dbm, with_vce=args.vce)
    return [figure(name, value) for name, value in result.items()]


if __name__ == "__main__":
    raise SystemExit(run_cli(main))
