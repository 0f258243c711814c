"""Compression and two-tone intermodulation of the transistors, after the bias has settled."""

import argparse
import csv
import json
import math
from pathlib import Path

import numpy as np

from onelna import MeasurementError, figure, resolve, run_cli
from onelna.large import available_power_dbm, transducer_gain_db
from onelna.rawfile import read
from onelna.tone import window

Z0 = 50.0
SOURCE = "v(src)"
OUTPUT = "v(rfout)"
CURRENT = "ie1"
POWER = "pdc"
MIN_POINTS_PER_CYCLE = 4
WHOLE_TOLERANCE = 1e-6
IDLE_TAIL = 2e-6
START_TOLERANCE = 5e-3
MARK_DBM = -19.0

# The 3:1 slopes must hold this well before an intercept is extrapolated
FUNDAMENTAL_SLOPE_TOLERANCE = 0.1
IM3_SLOPE_TOLERANCE = 0.3


# Fits

def fit(t, y, frequencies, t_start, t_stop):
    """DC and complex peak amplitudes of y at FREQUENCIES over [t_start, t_stop].

    All tones are fitted together, y = DC + sum Re(A_k exp(j w_k t)), so a strong tone does
    not leak into a weak one beside it. Each sample is weighted by the time it stands for.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise MeasurementError("no frequencies to fit")
    if np.any(frequencies <= 0):
        raise MeasurementError(f"frequencies must be positive, got {frequencies}")
    ordered = np.sort(frequencies)
    duration = t_stop - t_start
    if ordered.size > 1 and np.min(np.diff(ordered)) * duration < 1.0 - WHOLE_TOLERANCE:
        closest = np.min(np.diff(ordered))
        raise MeasurementError(
            f"window of {duration:.4g} s cannot part tones {closest:.4g} Hz apart, "
            f"it needs {1 / closest:.4g} s or more"
        )

    times, values = window(t, y, t_start, t_stop)
    largest_step = np.max(np.diff(times))
    if largest_step > 1.0 / (MIN_POINTS_PER_CYCLE * ordered[-1]):
        raise MeasurementError(
            f"time step up to {largest_step:.3g} s is too coarse for a tone at {ordered[-1]:.4g} Hz"
        )

    steps = np.diff(times)
    weights = np.zeros_like(times)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps

    columns = [np.ones_like(times)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * times
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.stack(columns, axis=1)
    root = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("tone fit is singular")
    return float(solution[0]), solution[1::2] - 1j * solution[2::2]


def products(first, second, order=5):
    """Every positive m f1 + n f2 with |m| + |n| up to ORDER, each once, in ascending order."""
    found = set()
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if 0 < abs(m) + abs(n) <= order:
                frequency = m * first + n * second
                if frequency > 0:
                    found.add(round(frequency, 3))
    return sorted(found)


def settled_mean(t, y, frequencies, t_stop, span, tolerance):
    """Mean of y over the last SPAN before T_STOP, once it agrees with the SPAN before it.

    Each mean is the DC term of a fit with the tones, so the ripple does not bias it. Returns
    the mean and the relative drift between the two windows; a drift above TOLERANCE fails.
    """
    if not tolerance > 0:
        raise MeasurementError(f"settling tolerance must be positive, got {tolerance}")
    earlier, _ = fit(t, y, frequencies, t_stop - 2 * span, t_stop - span)
    later, _ = fit(t, y, frequencies, t_stop - span, t_stop)
    if later == 0:
        raise MeasurementError("the settled mean is zero")
    drift = (later - earlier) / abs(later)
    if abs(drift) > tolerance:
        raise MeasurementError(
            f"the mean still moves: {earlier:.5g}, then {later:.5g} "
            f"({100 * drift:+.3f}%, tolerance {100 * tolerance:g}%) in windows of {span:.4g} s "
            f"ending at {t_stop:.4g} s"
        )
    return later, drift


def whole_cycles(span, frequency, what):
    cycles = span * frequency
    if abs(cycles - round(cycles)) > WHOLE_TOLERANCE * max(1.0, cycles) or round(cycles) < 1:
        raise MeasurementError(f"window of {span:.6g} s holds {cycles:.6f} {what}, not a whole number")


# Power and intercepts

def output_power_dbm(amplitude, z0=Z0):
    """Power of a tone of peak amplitude A into z0."""
    if abs(amplitude) == 0:
        raise MeasurementError("output tone is zero")
    return 10.0 * math.log10(abs(amplitude) ** 2 / (2.0 * z0) / 1e-3)


def compression_point(pin_dbm, gain_db, drop_db=1.0):
    """Input power where the gain first falls DROP_DB below its value at the lowest level.

    Linear between the levels. None when the sweep never gets there.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or pin.shape != gain.shape or pin.size < 2:
        raise MeasurementError("compression needs two or more levels, each with a gain")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))):
        raise MeasurementError("input power or gain holds NaN or infinity")
    order = np.argsort(pin)
    pin, gain = pin[order], gain[order]
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("two levels share one input power")

    target = gain[0] - drop_db
    for index in range(1, pin.size):
        if gain[index] <= target:
            fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
            return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))
    return None


def intercept(pin_dbm, fundamental_dbm, im3_dbm):
    """Input intercept from lines of slope 1 and 3, after checking the measured slopes.

    Returns the intercept and both fitted slopes.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    fundamental = np.asarray(fundamental_dbm, dtype=float)
    im3 = np.asarray(im3_dbm, dtype=float)
    if pin.ndim != 1 or pin.size < 2 or fundamental.shape != pin.shape or im3.shape != pin.shape:
        raise MeasurementError("an intercept needs two or more levels, each with both tones")
    if not all(np.all(np.isfinite(values)) for values in (pin, fundamental, im3)):
        raise MeasurementError("two-tone levels hold NaN or infinity")
    if np.ptp(pin) < 3.0:
        raise MeasurementError(f"levels span {np.ptp(pin):.2f} dB, need 3 dB or more for a slope")

    fundamental_slope = np.polyfit(pin, fundamental, 1)[0]
    im3_slope = np.polyfit(pin, im3, 1)[0]
    if abs(fundamental_slope - 1.0) > FUNDAMENTAL_SLOPE_TOLERANCE:
        raise MeasurementError(f"fundamental slope is {fundamental_slope:.3f}, not 1")
    if abs(im3_slope - 3.0) > IM3_SLOPE_TOLERANCE:
        raise MeasurementError(f"third-order slope is {im3_slope:.3f}, not 3")

    # lines of slope 1 and 3 through the points, and where they cross
    fundamental_offset = np.mean(fundamental - pin)
    im3_offset = np.mean(im3 - 3.0 * pin)
    return float((fundamental_offset - im3_offset) / 2.0), float(fundamental_slope), float(im3_slope)


# Records

def transients(path, names):
    """Every plot of a raw file, each as {name: real array} for NAMES and time."""
    plots = read(path)
    records = []
    for plot in plots:
        record = {}
        for name in ["time"] + names:
            values = plot[name]
            if np.iscomplexobj(values):
                raise MeasurementError(f"{path}: vector {name} is complex, expected a transient record")
            if not np.all(np.isfinite(values)):
                raise MeasurementError(f"{path}: vector {name} holds NaN or infinity")
            record[name] = values
        records.append(record)
    return records


def idle_means(path, names):
    """Means of NAMES over the last 2 us of the idle run."""
    records = transients(path, names)
    if len(records) != 1:
        raise MeasurementError(f"{path}: expected one idle run, found {len(records)}")
    record = records[0]
    end = record["time"][-1]
    means = []
    for name in names:
        times, values = window(record["time"], record[name], end - IDLE_TAIL, end)
        means.append(float(np.trapezoid(values, times) / (times[-1] - times[0])))
    return means


def idle_point(path):
    """Q1's mean current and the supply power over the last 2 us of the idle run."""
    current, power = idle_means(path, [CURRENT, POWER])
    return current, power


def check_start(record, idle, label, name=CURRENT):
    """The transient must start from the operating point that the idle run settles to."""
    start = record[name][0]
    if abs(start - idle) > START_TOLERANCE * abs(idle):
        raise MeasurementError(
            f"{label}: {name} starts at {start:.5g}, the idle run settles to {idle:.5g}"
        )


def single_tone(record, frequency, t_stop, span, tolerance):
    """Input power, gain and settled mean current of one level of the sweep."""
    harmonics = [frequency, 2 * frequency, 3 * frequency]
    t_start = t_stop - span
    _, source = fit(record["time"], record[SOURCE], harmonics, t_start, t_stop)
    _, output = fit(record["time"], record[OUTPUT], harmonics, t_start, t_stop)
    current, drift = settled_mean(record["time"], record[CURRENT], harmonics, t_stop, span, tolerance)
    return {
        "pin_dbm": available_power_dbm(source[0], Z0),
        "gain_db": transducer_gain_db(output[0], source[0]),
        "ic1_ma": 1e3 * current,
        "drift_pct": 100 * drift,
    }


def two_tone(record, first, second, t_stop, span, tolerance, settle=CURRENT):
    """Per-tone input power, both fundamentals and both third-order products at the output.

    SETTLE names the vector whose mean must have settled: Q1's current in the gain mode.
    """
    frequencies = products(first, second)
    index = {frequency: position for position, frequency in enumerate(frequencies)}

    def at(amplitudes, frequency):
        return amplitudes[index[round(frequency, 3)]]

    t_start = t_stop - span
    _, source = fit(record["time"], record[SOURCE], frequencies, t_start, t_stop)
    _, output = fit(record["time"], record[OUTPUT], frequencies, t_start, t_stop)
    mean, drift = settled_mean(record["time"], record[settle], frequencies, t_stop, span, tolerance)
    return {
        "pin_low_dbm": available_power_dbm(at(source, first), Z0),
        "pin_high_dbm": available_power_dbm(at(source, second), Z0),
        "out_low_dbm": output_power_dbm(at(output, first)),
        "out_high_dbm": output_power_dbm(at(output, second)),
        "im3_low_dbm": output_power_dbm(at(output, 2 * first - second)),
        "im3_high_dbm": output_power_dbm(at(output, 2 * second - first)),
        "settled_mean": mean,
        "drift_pct": 100 * drift,
    }


def two_tone_intercepts(levels):
    """IIP3 from each third-order product against the fundamental beside it, and the worse one."""
    def column(name):
        return [level[name] for level in levels]

    low, low_fundamental_slope, low_slope = intercept(
        column("pin_low_dbm"), column("out_low_dbm"), column("im3_low_dbm"))
    high, high_fundamental_slope, high_slope = intercept(
        column("pin_high_dbm"), column("out_high_dbm"), column("im3_high_dbm"))
    return {
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "iip3_dbm": min(low, high),
        "fundamental_slope": min(low_fundamental_slope, high_fundamental_slope, key=lambda s: -abs(s - 1)),
        "im3_slope": min(low_slope, high_slope, key=lambda s: -abs(s - 3)),
    }


def write_json(name, data):
    path = Path(resolve(name))
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def read_json(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise MeasurementError(f"{path} holds no record")
    return data


# Post steps

def level_near(levels, pin_dbm, tolerance=0.05):
    matches = [level for level in levels if abs(level["pin_dbm"] - pin_dbm) <= tolerance]
    if len(matches) != 1:
        raise MeasurementError(f"the sweep has {len(matches)} levels at {pin_dbm:g} dBm, expected one")
    return matches[0]


def compression(args):
    frequency = args.freq
    period = 1.0 / frequency
    if not 0 < 2 * args.span <= args.stop:
        raise MeasurementError(f"bad windows: span {args.span} and stop {args.stop} periods")
    t_stop, span = args.stop * period, args.span * period

    idle, power = idle_point(resolve(args.idle))
    levels = []
    for number, record in enumerate(transients(resolve(args.raw), [SOURCE, OUTPUT, CURRENT]), start=1):
        check_start(record, idle, f"level {number}")
        levels.append(single_tone(record, frequency, t_stop, span, args.tolerance))
    if len(levels) < 2:
        raise MeasurementError(f"{args.raw} holds {len(levels)} levels, need two or more")
    levels.sort(key=lambda level: level["pin_dbm"])
    low, high = args.sweep
    if levels[0]["pin_dbm"] > low + 0.05 or levels[-1]["pin_dbm"] < high - 0.05:
        raise MeasurementError(
            f"the sweep covers {levels[0]['pin_dbm']:.2f} to {levels[-1]['pin_dbm']:.2f} dBm, "
            f"not {low:g} to {high:g} dBm"
        )

    pin = [level["pin_dbm"] for level in levels]
    gain = [level["gain_db"] for level in levels]
    point = compression_point(pin, gain)
    marked = level_near(levels, MARK_DBM)
    result = {
        "frequency_hz": frequency,
        "windows_periods": [args.stop - 2 * args.span, args.stop - args.span, args.stop],
        "tolerance_pct": 100 * args.tolerance,
        "ic1_idle_ma": 1e3 * idle,
        "pdc_idle_mw": 1e3 * power,
        "levels": levels,
        "ip1db_dbm": point,
    }
    write_json(args.json, result)

    lines = [
        figure("gain_small_db", gain[0]),
        figure("gain_m19_db", marked["gain_db"]),
        figure("gain_drop_max_db", gain[0] - min(gain)),
        figure("ic1_idle_ma", 1e3 * idle),
        figure("pdc_idle_mw", 1e3 * power),
        figure("ic1_m19_ma", marked["ic1_ma"]),
        figure("ic1_shift_m19_pct", 100 * (marked["ic1_ma"] / (1e3 * idle) - 1)),
        figure("drift_max_pct", max(abs(level["drift_pct"]) for level in levels)),
    ]
    if point is not None:
        lines.append(figure("ip1db_dbm", point))
    return lines


def twotone(args):
    first, second = sorted(args.freqs)
    if first == second:
        raise MeasurementError("the two tones must differ")
    beat = second - first
    whole_cycles(args.span, beat, "beats")
    if not 0 < 2 * args.span <= args.stop:
        raise MeasurementError(f"bad windows: span {args.span} s and stop {args.stop} s")

    settle = args.settle
    (idle,) = idle_means(resolve(args.idle), [settle])
    levels = []
    for number, record in enumerate(transients(resolve(args.raw), [SOURCE, OUTPUT, settle]), start=1):
        check_start(record, idle, f"level {number}", settle)
        levels.append(two_tone(record, first, second, args.stop, args.span, args.tolerance, settle))
    if len(levels) < 2:
        raise MeasurementError(f"{args.raw} holds {len(levels)} levels, need two or more")
    levels.sort(key=lambda level: level["pin_low_dbm"])
    result = two_tone_intercepts(levels)
    write_json(args.json, {
        "frequencies_hz": [first, second],
        "windows_s": [args.stop - 2 * args.span, args.stop - args.span, args.stop],
        "tolerance_pct": 100 * args.tolerance,
        "settle": settle,
        "settle_idle": idle,
        "levels": levels,
        **result,
    })
    return [
        figure("iip3_dbm", result["iip3_dbm"]),
        figure("iip3_low_dbm", result["iip3_low_dbm"]),
        figure("iip3_high_dbm", result["iip3_high_dbm"]),
        figure("fundamental_slope", result["fundamental_slope"]),
        figure("im3_slope", result["im3_slope"]),
        figure("drift_max_pct", max(abs(level["drift_pct"]) for level in levels)),
    ]


# Record of the transistors against the model

MODEL_BENCH = "modelfit"
CSV_HEADER = ["pin_dbm", "gain_transistors_db", "gain_model_db"]
SUMMARY_LINE = "<!-- Generated by python3 -m onelna.linearity report (make linearity); edit the generator, not this file. -->"


def corner_record(run, corner, with_model):
    """Transistor sweep and intercept at one corner, and the model beside them."""
    sweep = read_json(Path(run, "spec", "compression", corner, "compression.json"))
    tones = read_json(Path(run, "spec", "twotone", corner, "twotone.json"))
    try:
        levels = sorted(sweep["levels"], key=lambda level: level["pin_dbm"])
        record = {
            "pin_dbm": [level["pin_dbm"] for level in levels],
            "gain_db": [level["gain_db"] for level in levels],
            "ip1db_dbm": sweep["ip1db_dbm"],
            "iip3_dbm": tones["iip3_dbm"],
            "im3_slope": tones["im3_slope"],
            "two_tone_dbm": [level["pin_low_dbm"] for level in tones["levels"]],
        }
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"{run} at {corner}: incomplete record ({error})") from None
    if with_model:
        from onelna import model

        parameters = model.Parameters.from_json(Path(run, "spec", MODEL_BENCH, corner, "model_parameters.json"))
        record["model_gain_db"] = [model.gain_db(parameters, pin) for pin in record["pin_dbm"]]
        record["model_ip1db_dbm"] = model.ip1db_dbm(parameters)
        record["model_iip3_dbm"] = model.iip3_dbm(parameters)
        grid = np.linspace(record["pin_dbm"][0], record["pin_dbm"][-1], 63)
        record["model_curve"] = (grid, [model.gain_db(parameters, pin) for pin in grid])
    return record


def write_csv(path, record):
    model_gain = record.get("model_gain_db", [None] * len(record["pin_dbm"]))
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_HEADER)
        for pin, gain, model_value in zip(record["pin_dbm"], record["gain_db"], model_gain):
            writer.writerow([f"{pin:.4f}", f"{gain:.4f}", "" if model_value is None else f"{model_value:.4f}"])


def plot(path, records):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    canvas, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=110)
    for (corner, record), colour in zip(records.items(), ("tab:blue", "tab:red", "tab:green", "tab:purple")):
        axes.plot(record["pin_dbm"], record["gain_db"], "o", color=colour, markersize=4,
                  label=f"{corner}, transistors")
        if "model_curve" in record:
            grid, gain = record["model_curve"]
            axes.plot(grid, gain, "-", color=colour, linewidth=1.2, label=f"{corner}, model")
    axes.set_xlabel("input power at 6.985 GHz (dBm)")
    axes.set_ylabel("transducer gain (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=6.5, ncol=2, loc="lower left")
    canvas.tight_layout()
    canvas.savefig(path)
    pyplot.close(canvas)


def difference(model_value, transistors):
    if model_value is None or transistors is None:
        return "n/a"
    return f"{model_value - transistors:+.2f}"


def linearity_report(args):
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners:
        raise MeasurementError("no corners")
    with_model = not args.no_model
    records = {corner: corner_record(args.run, corner, with_model) for corner in corners}
    folder = Path(args.csv_dir)
    folder.mkdir(parents=True, exist_ok=True)
    for corner, record in records.items():
        write_csv(folder / f"compression_{corner}.csv", record)
    if args.plot:
        plot(args.plot, records)

    lines = [SUMMARY_LINE, ""]
    if with_model:
        lines += ["| corner | iP1dB transistors | iP1dB model | difference | IIP3 transistors | IIP3 model "
                  "| difference | IM3 slope |", "|---|---|---|---|---|---|---|---|"]
    else:
        lines += ["| corner | iP1dB transistors | IIP3 transistors | IM3 slope |", "|---|---|---|---|"]
    for corner, record in records.items():
        top = record["pin_dbm"][-1]
        ip1db = f"{record['ip1db_dbm']:.2f}" if record["ip1db_dbm"] is not None else f"above {top:.0f}"
        if with_model:
            lines.append(
                f"| {corner} | {ip1db} | {record['model_ip1db_dbm']:.2f} | "
                f"{difference(record['model_ip1db_dbm'], record['ip1db_dbm'])} | {record['iip3_dbm']:.2f} | "
                f"{record['model_iip3_dbm']:.2f} | {difference(record['model_iip3_dbm'], record['iip3_dbm'])} | "
                f"{record['im3_slope']:.2f} |")
        else:
            lines.append(f"| {corner} | {ip1db} | {record['iip3_dbm']:.2f} | {record['im3_slope']:.2f} |")
    lines.append("")
    for corner, record in records.items():
        lines += [f"### {corner}", "", "| pin (dBm) | gain, transistors (dB) | gain, model (dB) |", "|---|---|---|"]
        model_gain = record.get("model_gain_db", [None] * len(record["pin_dbm"]))
        for pin, gain, model_value in zip(record["pin_dbm"], record["gain_db"], model_gain):
            shown = "" if model_value is None else f"{model_value:.2f}"
            lines.append(f"| {pin:.1f} | {gain:.2f} | {shown} |")
        lines.append("")
    text = "\n".join(lines)
    Path(args.output).write_text(text)
    return text.splitlines()[2:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelna.linearity")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("compression", help="post step of the compression bench")
    sweep.add_argument("--raw", default="compression.raw")
    sweep.add_argument("--idle", default="idle.raw")
    sweep.add_argument("--json", default="compression.json")
    sweep.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    sweep.add_argument("--stop", type=int, required=True, help="end of the last window, periods")
    sweep.add_argument("--span", type=int, required=True, help="length of each window, periods")
    sweep.add_argument("--tolerance", type=float, required=True, help="largest relative drift, 0.001 for 0.1%%")
    sweep.add_argument("--sweep", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"),
                       help="input power range the levels must cover, dBm")

    tones = commands.add_parser("twotone", help="post step of the two-tone bench")
    tones.add_argument("--raw", default="twotone.raw")
    tones.add_argument("--idle", default="idle.raw")
    tones.add_argument("--json", default="twotone.json")
    tones.add_argument("--freqs", type=float, nargs=2, required=True, metavar=("F1", "F2"))
    tones.add_argument("--stop", type=float, required=True, help="end of the last window, s")
    tones.add_argument("--span", type=float, required=True, help="length of each window, s, whole beats")
    tones.add_argument("--tolerance", type=float, required=True)
    tones.add_argument("--settle", default=CURRENT,
                       help="vector of both raw files whose mean must settle, Q1's current ie1 by default")

    table = commands.add_parser("report", help="CSV, plot and table of a linearity run against the model")
    table.add_argument("--run", required=True, help="run folder of signoff sim")
    table.add_argument("--corners", required=True, help="corners, with commas between them")
    table.add_argument("--csv-dir", required=True, help="folder for compression_<corner>.csv")
    table.add_argument("--plot", help="PNG of gain against input power")
    table.add_argument("--output", required=True, help="markdown file to write")
    table.add_argument("--no-model", action="store_true", help="leave the model out")

    args = parser.parse_args(argv)
    actions = {"compression": compression, "twotone": twotone, "report": linearity_report}
    return actions[args.command](args)


if __name__ == "__main__":
    raise SystemExit(run_cli(main))
