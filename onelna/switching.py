"""Mode changes of the bypass mode: turn-off time, mode timing, output tone, overlap and switch stress."""

import argparse
import re

import numpy as np

from onelna import MeasurementError, figure, resolve, run_cli
from onelna.linearity import transients
from onelna.tone import tone, window

CURRENT = "icore"
SUPPLY = "isupply"
OFF_SHARE = 0.01


# Signal helpers

def logic_threshold(y):
    """Half way between the lowest and highest value of a logic record."""
    low, high = float(np.min(y)), float(np.max(y))
    if not high - low > 0:
        raise MeasurementError("the logic signal never moves")
    return 0.5 * (low + high)


def edge_time(t, y, level, rising, after=None):
    """First time at or after AFTER where y crosses LEVEL in the given direction."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    start = t[0] if after is None else after
    above = y > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:] & (t[1:] >= start))[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:] & (t[1:] >= start))[0]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"no {direction} crossing of {level:.4g} after {start:.4g} s")
    k = found[0]
    return float(t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))


def below_from(t, y, threshold, start):
    """Time from START until y falls below THRESHOLD for the rest of the record."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if y[-1] >= threshold:
        raise MeasurementError(f"the signal ends at {y[-1]:.4g}, not below {threshold:.4g}")
    above = np.nonzero((y >= threshold) & (t >= start))[0]
    if above.size == 0:
        return 0.0
    k = above[-1]
    crossing = t[k] + (threshold - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    return float(crossing - start)


def mean_between(t, y, start, stop):
    times, values = window(t, y, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def overlap_time(t, switch, current, switch_level, current_level):
    """Time during which SWITCH is above its level while CURRENT is above its own.

    Within each step both signals are linear, so each is above its level over one
    part of the step, and the overlap of the two parts counts.
    """
    t = np.asarray(t, dtype=float)
    parts = []
    for y, level in ((switch, switch_level), (current, current_level)):
        y = np.asarray(y, dtype=float) - level
        start, stop = y[:-1], y[1:]
        with np.errstate(divide="ignore", invalid="ignore"):
            crossing = np.clip(start / (start - stop), 0.0, 1.0)
        low = np.where(start > 0, 0.0, np.where(stop > 0, crossing, 1.0))
        high = np.where(start > 0, np.where(stop > 0, 1.0, crossing), 1.0)
        parts.append((low, high))
    (low_a, high_a), (low_b, high_b) = parts
    both = np.clip(np.minimum(high_a, high_b) - np.maximum(low_a, low_b), 0.0, None)
    return float(np.sum(np.diff(t) * both))


# Turn-off

def turn_off(record, after):
    """Time from core_off rising (after AFTER) until Q1's current stays below 1% of idle."""
    time, control, current = record["time"], record["v(core_off)"], record[CURRENT]
    edge = edge_time(time, control, logic_threshold(control), rising=True, after=after)
    idle = mean_between(time, current, max(time[0], edge - 0.2e-6), edge)
    if idle <= 0:
        raise MeasurementError(f"Q1 carries no idle current before core_off rises ({idle:.4g} A)")
    return below_from(time, current, OFF_SHARE * idle, edge)


def off(args):
    records = transients(resolve(args.raw), ["v(core_off)", CURRENT])
    if len(records) != 1:
        raise MeasurementError(f"{args.raw}: expected one run, found {len(records)}")
    return [figure("t_off_us", 1e6 * turn_off(records[0], args.after))]


# Mode changes with the sequencer live

def mode_figures(record, settle):
    time = record["time"]
    byp, ready = record["v(byp)"], record["v(ready)"]
    current, supply, switch = record[CURRENT], record[SUPPLY], record["v(xdut.sw)"]
    level = logic_threshold(byp)
    ready_level = logic_threshold(ready)

    up = edge_time(time, byp, level, rising=True, after=settle)
    down = edge_time(time, byp, level, rising=False, after=up)
    bypass_ready = edge_time(time, ready, ready_level, rising=True, after=up)
    gain_ready = edge_time(time, ready, ready_level, rising=True, after=down)
    if bypass_ready > down:
        raise MeasurementError("ready did not rise in the bypass mode before byp fell")

    idle = mean_between(time, current, up - 0.2e-6, up)
    idle_supply = mean_between(time, supply, up - 0.2e-6, up)
    final = mean_between(time, current, time[-1] - 0.2e-6, time[-1])
    if min(idle, idle_supply, final) <= 0:
        raise MeasurementError("the gain mode carries no current before or after the changes")
    at_ready = float(np.interp(gain_ready, time, current))
    after = time >= settle
    return {
        "t_byp_us": 1e6 * (bypass_ready - up),
        "t_gain_us": 1e6 * (gain_ready - down),
        "ic1_ready_err_pct": 100 * abs(at_ready / final - 1),
        "ipeak_ratio": float(np.max(supply[after])) / idle_supply,
        "overlap_ns": 1e9 * overlap_time(time, switch, current, logic_threshold(switch), OFF_SHARE * idle),
    }


def mode(args):
    names = ["v(byp)", "v(ready)", "v(xdut.sw)", CURRENT, SUPPLY]
    records = transients(resolve(args.raw), names)
    if len(records) != 1:
        raise MeasurementError(f"{args.raw}: expected one run, found {len(records)}")
    return [figure(name, value) for name, value in mode_figures(records[0], args.settle).items()]


# Supply sequences

def pair(text):
    match = re.fullmatch(r"([^,\s]+),([^,\s]+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected NODE,NODE, got '{text}'")
    return match.groups()


def supply(args):
    idle_records = transients(resolve(args.idle), [CURRENT])
    if len(idle_records) != 1:
        raise MeasurementError(f"{args.idle}: expected one idle run, found {len(idle_records)}")
    idle_record = idle_records[0]
    end = idle_record["time"][-1]
    idle = mean_between(idle_record["time"], idle_record[CURRENT], end - 0.2e-6, end)
    if idle <= 0:
        raise MeasurementError(f"Q1 carries no idle current ({idle:.4g} A)")

    nodes = sorted({node for gate_pair in args.pairs for node in gate_pair})
    records = transients(resolve(args.raw), ["v(xdut.sw)", "v(vdd)", CURRENT] + [f"v({n})" for n in nodes])
    if len(records) != args.cases:
        raise MeasurementError(f"{args.raw}: expected {args.cases} cases, found {len(records)}")

    overlap = 0.0
    stress = 0.0
    for record in records:
        # the switch counts as closed once its gate is half way to the supply of the moment
        switch_level = 0.5 * record["v(vdd)"]
        closed = record["v(xdut.sw)"] - switch_level
        overlap = max(overlap, overlap_time(record["time"], closed, record[CURRENT], 0.0, OFF_SHARE * idle))
        for first, second in args.pairs:
            across = np.abs(record[f"v({first})"] - record[f"v({second})"])
            stress = max(stress, float(np.max(across)))
    return [figure("overlap_ns", 1e9 * overlap), figure("vg_max_v", stress)]


# The output tone through the mode changes

OUTPUT = "v(rfout)"
CONTROLS = ("v(core_off)", "v(sw_on)")


def first_change(record):
    """Time of the first edge of core_off or sw_on, each of which must change, in either direction."""
    times = []
    for name in CONTROLS:
        y = record[name]
        level = logic_threshold(y)
        times.append(edge_time(record["time"], y, level, rising=y[0] < level))
    return min(times)


def envelope(t, y, frequency, start, stop, periods):
    """Amplitude of the tone over consecutive windows of PERIODS whole periods in [START, STOP]."""
    span = periods / frequency
    count = int(np.floor((stop - start) / span * (1 + 1e-9)))
    if count < 1:
        raise MeasurementError(f"{stop - start:.4g} s holds no window of {periods} periods")
    return np.array([abs(tone(t, y, frequency, start + k * span, start + (k + 1) * span))
                     for k in range(count)])


def mode_rf_figures(into, out_of, frequency, reference, periods, settled_tolerance):
    """Overshoot of the output tone above the gain mode's level, into the bypass and out of it.

    INTO starts in the gain mode: the REFERENCE seconds before its first edge give the level.
    OUT_OF starts in the bypass and must end back at that level within SETTLED_TOLERANCE dB.
    """
    span = periods / frequency
    edge = first_change(into)
    if edge - reference < into["time"][0]:
        raise MeasurementError(f"the first edge at {edge:.4g} s leaves no {reference:.4g} s for the level")
    level = np.mean(envelope(into["time"], into[OUTPUT], frequency, edge - reference, edge, periods))
    if not level > 0:
        raise MeasurementError("the output carries no tone in the gain mode")

    def relative_db(amplitudes):
        return 20 * np.log10(np.maximum(amplitudes, 1e-30) / level)

    down = relative_db(envelope(into["time"], into[OUTPUT], frequency, edge, into["time"][-1], periods))
    back = first_change(out_of)
    up = relative_db(envelope(out_of["time"], out_of[OUTPUT], frequency, back, out_of["time"][-1], periods))
    end = out_of["time"][-1]
    settled = relative_db(abs(tone(out_of["time"], out_of[OUTPUT], frequency, end - reference, end)))
    if abs(settled) > settled_tolerance:
        raise MeasurementError(
            f"the gain mode ends {settled:+.3f} dB from its level before the changes, "
            f"beyond {settled_tolerance:g} dB"
        )
    bypass = relative_db(abs(tone(into["time"], into[OUTPUT], frequency, into["time"][-1] - span, into["time"][-1])))
    return {
        "overshoot_db": float(max(np.max(down), np.max(up))),
        "overshoot_down_db": float(np.max(down)),
        "overshoot_up_db": float(np.max(up)),
        "settled_err_db": float(settled),
        "bypass_level_db": float(bypass),
    }


def mode_rf(args):
    records = transients(resolve(args.raw), [OUTPUT, *CONTROLS])
    if len(records) != 2:
        raise MeasurementError(f"{args.raw}: expected two runs, into the bypass and out of it, found {len(records)}")
    values = mode_rf_figures(records[0], records[1], args.freq, args.reference, args.periods, args.settled)
    return [figure(name, value) for name, value in values.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelna.switching")
    commands = parser.add_subparsers(dest="command", required=True)

    turning_off = commands.add_parser("off", help="post step of the off bench")
    turning_off.add_argument("--raw", default="off.raw")
    turning_off.add_argument("--after", type=float, required=True, help="core_off rises after this, s")

    changes = commands.add_parser("mode", help="post step of the mode bench")
    changes.add_argument("--raw", default="mode.raw")
    changes.add_argument("--settle", type=float, required=True, help="gain mode settled by this, s")

    sequences = commands.add_parser("supply", help="post step of the supply_seq bench")
    sequences.add_argument("--raw", default="supply.raw")
    sequences.add_argument("--idle", default="idle.raw")
    sequences.add_argument("--cases", type=int, required=True, help="number of transients in the record")
    sequences.add_argument("--pair", dest="pairs", type=pair, action="append", required=True,
                           help="two nodes whose voltage difference is a switch's gate stress")

    tones = commands.add_parser("rf", help="post step of the mode_rf bench")
    tones.add_argument("--raw", default="mode_rf.raw")
    tones.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    tones.add_argument("--reference", type=float, required=True,
                       help="length of the gain-mode level's window before the first edge, and of the settled one, s")
    tones.add_argument("--periods", type=int, required=True, help="whole periods in each envelope window")
    tones.add_argument("--settled", type=float, required=True,
                       help="largest difference of the final gain-mode level from the first, dB")

    args = parser.parse_args(argv)
    return {"off": off, "mode": mode, "supply": supply, "rf": mode_rf}[args.command](args)


if __name__ == "__main__":
    raise SystemExit(run_cli(main))
