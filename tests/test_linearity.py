import json
import math
import subprocess

import numpy as np
import pytest

from onelna import MeasurementError, linearity
from support import CASES, figures, write

FREQUENCY = 6.985e9
Z0 = 50.0


def uneven_time(stop, seed=3, smallest=0.4e-12, largest=1.0e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, size=int(1.2 * stop / smallest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def source_amplitude(pin_dbm):
    """Open-circuit peak voltage of a 50 ohm source with PIN available."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (pin_dbm / 10))


def cubic_intercept_dbm(k1, k3):
    """IIP3 per tone of out = k1 v + k3 v^3, v the open-circuit source voltage."""
    amplitude_squared = 4 * abs(k1) / (3 * abs(k3))
    return 10 * math.log10(amplitude_squared / (8 * Z0) / 1e-3)


def transient_plot(time, signals):
    vectors = [("time", "time", time)]
    vectors += [(name, "voltage", values) for name, values in signals.items()]
    return ("Transient Analysis", vectors)


def write_idle(path, current=5.5e-3, power=11.4e-3):
    time = np.linspace(0, 10e-6, 501)
    settling = 1 + 0.2 * np.exp(-time / 0.5e-6)
    write(path, [transient_plot(time, {"ie1": current * settling, "pdc": power * settling})])


# fit

def test_fit_parts_a_weak_tone_beside_a_strong_one():
    time = uneven_time(12.6e-9)
    wanted, blocker = 6.985e9, 7.145e9
    y = (0.3 + 2e-3 * np.cos(2 * np.pi * wanted * time - 0.4)
         + 0.25 * np.sin(2 * np.pi * blocker * time)
         + 0.01 * np.cos(2 * np.pi * (2 * blocker - wanted) * time))
    dc, amplitudes = linearity.fit(time, y, [wanted, blocker, 2 * blocker - wanted], 0.0, 12.5e-9)
    assert dc == pytest.approx(0.3, abs=1e-7)
    assert abs(amplitudes[0]) == pytest.approx(2e-3, rel=1e-4)
    assert np.angle(amplitudes[0]) == pytest.approx(-0.4, abs=1e-4)
    assert abs(amplitudes[1]) == pytest.approx(0.25, rel=1e-6)
    assert abs(amplitudes[2]) == pytest.approx(0.01, rel=1e-5)


def test_fit_refuses_a_window_too_short_for_the_spacing():
    time = uneven_time(12.5e-9)
    with pytest.raises(MeasurementError, match="cannot part"):
        linearity.fit(time, np.cos(1e10 * time), [6.975e9, 6.995e9], 0.0, 12.5e-9)


def test_fit_refuses_a_coarse_step():
    time = np.linspace(0, 10e-9, 200)
    with pytest.raises(MeasurementError, match="too coarse"):
        linearity.fit(time, np.cos(1e10 * time), [FREQUENCY], 0.0, 10e-9)


def test_fit_refuses_nan():
    time = uneven_time(2e-9)
    y = np.cos(2 * np.pi * FREQUENCY * time)
    y[10] = np.nan
    with pytest.raises(MeasurementError):
        linearity.fit(time, y, [FREQUENCY], 0.0, 2e-9)


def test_products_of_two_tones():
    found = linearity.products(6.975e9, 6.995e9, order=3)
    for frequency in (20e6, 6.955e9, 6.975e9, 6.995e9, 7.015e9, 13.95e9, 13.97e9, 20.965e9):
        assert frequency in found
    assert 6.935e9 not in found
    assert found == sorted(set(found))
    assert min(found) > 0


# settling

def settling_record(tau, stop=41e-9, current=6e-3):
    time = uneven_time(stop)
    ripple = 1e-3 * np.cos(2 * np.pi * FREQUENCY * time) + 2e-4 * np.cos(4 * np.pi * FREQUENCY * time)
    return time, current * (1 - 0.05 * np.exp(-time / tau)) + ripple


def test_settled_mean_of_a_settled_current():
    time, current = settling_record(tau=2e-9)
    span = 70 / FREQUENCY
    mean, drift = linearity.settled_mean(time, current, [FREQUENCY, 2 * FREQUENCY], 280 / FREQUENCY, span, 1e-3)
    assert mean == pytest.approx(6e-3, rel=1e-6)
    assert abs(drift) < 1e-6


def test_settled_mean_fails_while_the_current_moves():
    time, current = settling_record(tau=15e-9)
    with pytest.raises(MeasurementError, match="still moves"):
        linearity.settled_mean(time, current, [FREQUENCY], 280 / FREQUENCY, 70 / FREQUENCY, 1e-3)


# compression point

@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 2, 0, 3, 1]])
def test_compression_point_between_levels(order):
    pin = np.array([-40.0, -20.0, -10.0, -5.0, 0.0])
    gain = np.array([14.0, 14.0, 13.5, 12.5, 10.0])
    assert linearity.compression_point(pin[order], gain[order]) == pytest.approx(-7.5)
    assert linearity.compression_point(pin, gain, drop_db=2.0) == pytest.approx(-4.0)


def test_compression_point_after_expansion():
    pin = [-40.0, -20.0, -15.0, -10.0]
    gain = [14.0, 14.4, 13.4, 12.6]
    assert linearity.compression_point(pin, gain) == pytest.approx(-15 + 5 * 0.4 / 0.8)


def test_compression_point_not_reached():
    assert linearity.compression_point([-40.0, -20.0, -9.0], [14.0, 13.9, 13.2]) is None


@pytest.mark.parametrize("pin, gain", [
    ([-40.0], [14.0]),
    ([-40.0, -40.0], [14.0, 13.0]),
    ([-40.0, np.nan], [14.0, 13.0]),
    ([-40.0, -20.0], [14.0]),
])
def test_compression_point_bad_input(pin, gain):
    with pytest.raises(MeasurementError):
        linearity.compression_point(pin, gain)


# intercept

def test_intercept_of_exact_lines():
    pin = np.array([-34.0, -30.0, -26.0])
    iip3, fundamental_slope, im3_slope = linearity.intercept(pin, pin + 14.0, 3 * pin + 14.0 - 2 * 5.0)
    assert iip3 == pytest.approx(5.0)
    assert fundamental_slope == pytest.approx(1.0)
    assert im3_slope == pytest.approx(3.0)


@pytest.mark.parametrize("im3_slope", [2.0, 4.0])
def test_intercept_refuses_a_wrong_slope(im3_slope):
    pin = np.array([-34.0, -30.0, -26.0])
    with pytest.raises(MeasurementError, match="third-order slope"):
        linearity.intercept(pin, pin + 14.0, im3_slope * pin - 20.0)


def test_intercept_refuses_a_compressed_fundamental():
    pin = np.array([-34.0, -30.0, -26.0])
    with pytest.raises(MeasurementError, match="fundamental slope"):
        linearity.intercept(pin, 0.7 * pin + 14.0, 3 * pin - 20.0)


def test_intercept_refuses_too_few_levels():
    with pytest.raises(MeasurementError):
        linearity.intercept([-30.0], [-16.0], [-80.0])
    with pytest.raises(MeasurementError, match="span"):
        linearity.intercept([-30.0, -29.0], [-16.0, -15.0], [-80.0, -77.0])


# two-tone records

FIRST, SECOND = 6.9e9, 7.1e9
BEAT_SPAN = 5e-9
BEAT_STOP = 15e-9


def two_tone_plot(pin_dbm, output, current=6e-3, seed=7, settle="ie1", tau=None):
    """One level: both tones from the source, OUTPUT(time, amplitude) at rfout, and a vector
    SETTLE that rides on the tones and, with TAU, still moves."""
    time = uneven_time(BEAT_STOP + 0.1e-9, seed=seed, smallest=0.8e-12, largest=1.6e-12)
    amplitude = source_amplitude(pin_dbm)
    source = amplitude * (np.sin(2 * np.pi * FIRST * time) + np.sin(2 * np.pi * SECOND * time))
    mean = current * (1 + 0.02 * (source / amplitude) ** 2)
    if tau is not None:
        mean = mean * (1 + 0.1 * (1 - np.exp(-time / tau)))
    return transient_plot(time, {"v(src)": source, "v(rfout)": output(time, amplitude, source), settle: mean})


def run_twotone(cli, folder, output, levels=(-34.0, -30.0, -26.0)):
    write_idle(folder / "idle.raw", current=6e-3)
    write(folder / "twotone.raw", [two_tone_plot(level, output, seed=index) for index, level in enumerate(levels)])
    return cli("linearity", "twotone", "--freqs", SECOND, FIRST, "--stop", BEAT_STOP, "--span", BEAT_SPAN,
               "--tolerance", 1e-3, signoff_dir=folder)


@pytest.mark.parametrize("k3", [-0.4, -0.8, 0.4])
def test_twotone_of_a_cubic(cli, tmp_path, k3):
    k1 = 2.5
    result = run_twotone(cli, tmp_path, lambda time, amplitude, source: k1 * source + k3 * source**3)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["iip3_dbm"] == pytest.approx(cubic_intercept_dbm(k1, k3), abs=0.05)
    assert printed["iip3_low_dbm"] == pytest.approx(printed["iip3_high_dbm"], abs=0.01)
    assert printed["im3_slope"] == pytest.approx(3.0, abs=0.02)
    saved = json.loads((tmp_path / "twotone.json").read_text())
    assert len(saved["levels"]) == 3


def asymmetric_output(low_intercept, high_intercept, gain_low=4.0, gain_high=3.0):
    """Fundamentals and third-order products with their own intercept on each side."""
    def output(time, amplitude, source):
        intercepts = {"low": source_amplitude(low_intercept), "high": source_amplitude(high_intercept)}
        fundamental = {"low": gain_low * amplitude, "high": gain_high * amplitude}
        im3 = {side: fundamental[side] * (amplitude / intercepts[side]) ** 2 for side in intercepts}
        return (fundamental["low"] * np.cos(2 * np.pi * FIRST * time)
                + fundamental["high"] * np.cos(2 * np.pi * SECOND * time)
                + im3["low"] * np.cos(2 * np.pi * (2 * FIRST - SECOND) * time)
                + im3["high"] * np.cos(2 * np.pi * (2 * SECOND - FIRST) * time))
    return output


@pytest.mark.parametrize("low, high", [(2.0, 6.0), (6.0, 2.0)])
def test_twotone_takes_the_worse_side_in_both_orders(cli, tmp_path, low, high):
    result = run_twotone(cli, tmp_path, asymmetric_output(low, high))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["iip3_low_dbm"] == pytest.approx(low, abs=0.02)
    assert printed["iip3_high_dbm"] == pytest.approx(high, abs=0.02)
    assert printed["iip3_dbm"] == pytest.approx(2.0, abs=0.02)


def test_twotone_pairs_each_product_with_its_own_tone(cli, tmp_path):
    # equal intercepts but a 6 dB gain step between the tones: pairing a product
    # with the other tone would move each side by 3 dB
    result = run_twotone(cli, tmp_path, asymmetric_output(0.0, 0.0, gain_low=4.0, gain_high=2.0))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["iip3_low_dbm"] == pytest.approx(0.0, abs=0.02)
    assert printed["iip3_high_dbm"] == pytest.approx(0.0, abs=0.02)


def test_twotone_needs_whole_beats(cli, tmp_path):
    write_idle(tmp_path / "idle.raw")
    result = cli("linearity", "twotone", "--freqs", FIRST, SECOND, "--stop", BEAT_STOP, "--span", 3.5e-9,
                 "--tolerance", 1e-3, signoff_dir=tmp_path)
    assert result.returncode == 1
    assert "whole number" in result.stderr


# compression records

def compression_plot(pin_dbm, gain_db, current, tau=1e-9, stop_periods=60, seed=0, start=None):
    time = uneven_time((stop_periods + 1) / FREQUENCY, seed=seed)
    amplitude = source_amplitude(pin_dbm)
    source = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    output = 0.5 * amplitude * 10 ** (gain_db / 20) * np.sin(2 * np.pi * FREQUENCY * time - 1.2)
    start = current if start is None else start
    ie1 = current + (start - current) * np.exp(-time / tau) + 0.3 * current * np.sin(2 * np.pi * FREQUENCY * time)
    return transient_plot(time, {"v(src)": source, "v(rfout)": output + 0.01 * np.sin(4 * np.pi * FREQUENCY * time),
                                 "ie1": ie1})


SWEEP = [(-40.0, 14.0), (-19.0, 13.8), (-12.0, 13.5), (-9.0, 12.5)]


def run_compression(cli, folder, sweep=SWEEP, idle=5.5e-3, tau=1e-9, range_dbm=(-40, -9)):
    write_idle(folder / "idle.raw", current=idle)
    plots = [compression_plot(pin, gain, idle * (1 + 0.01 * index), tau=tau, seed=index, start=idle)
             for index, (pin, gain) in enumerate(sweep)]
    write(folder / "compression.raw", plots)
    return cli("linearity", "compression", "--freq", FREQUENCY, "--stop", 60, "--span", 20,
               "--tolerance", 1e-3, "--sweep", *range_dbm, signoff_dir=folder)


def test_compression_sweep(cli, tmp_path):
    result = run_compression(cli, tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["gain_small_db"] == pytest.approx(14.0, abs=1e-3)
    assert printed["gain_m19_db"] == pytest.approx(13.8, abs=1e-3)
    assert printed["ip1db_dbm"] == pytest.approx(-12 + 3 * 0.5 / 1.0, abs=0.01)
    assert printed["gain_drop_max_db"] == pytest.approx(1.5, abs=1e-3)
    assert printed["ic1_idle_ma"] == pytest.approx(5.5, rel=1e-6)
    assert printed["pdc_idle_mw"] == pytest.approx(11.4, rel=1e-6)
    assert printed["ic1_shift_m19_pct"] == pytest.approx(1.0, abs=2e-3)
    saved = json.loads((tmp_path / "compression.json").read_text())
    assert [round(level["pin_dbm"], 3) for level in saved["levels"]] == [-40.0, -19.0, -12.0, -9.0]


def test_compression_not_reached_prints_no_point(cli, tmp_path):
    result = run_compression(cli, tmp_path, sweep=[(-40.0, 14.0), (-19.0, 14.1), (-9.0, 13.4)])
    assert result.returncode == 0, result.stderr
    assert "ip1db_dbm" not in figures(result.stdout)
    saved = json.loads((tmp_path / "compression.json").read_text())
    assert saved["ip1db_dbm"] is None


def test_compression_fails_while_the_bias_moves(cli, tmp_path):
    result = run_compression(cli, tmp_path, tau=4e-9)
    assert result.returncode == 1
    assert "still moves" in result.stderr


def test_compression_fails_when_the_sweep_is_short(cli, tmp_path):
    result = run_compression(cli, tmp_path, sweep=SWEEP[:3])
    assert result.returncode == 1
    assert "covers" in result.stderr


def test_compression_fails_without_the_m19_level(cli, tmp_path):
    result = run_compression(cli, tmp_path, sweep=[(-40.0, 14.0), (-18.0, 13.8), (-9.0, 12.5)])
    assert result.returncode == 1
    assert "-19 dBm" in result.stderr


def test_compression_fails_off_the_operating_point(cli, tmp_path):
    result = run_compression(cli, tmp_path, idle=5.5e-3)
    assert result.returncode == 0
    write_idle(tmp_path / "idle.raw", current=5.0e-3)
    result = cli("linearity", "compression", "--freq", FREQUENCY, "--stop", 60, "--span", 20,
                 "--tolerance", 1e-3, "--sweep", -40, -9, signoff_dir=tmp_path)
    assert result.returncode == 1
    assert "starts at" in result.stderr


def test_compression_fails_on_missing_and_garbled_files(cli, tmp_path):
    arguments = ("linearity", "compression", "--freq", FREQUENCY, "--stop", 60, "--span", 20,
                 "--tolerance", 1e-3, "--sweep", -40, -9)
    result = cli(*arguments, signoff_dir=tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr

    run_compression(cli, tmp_path)
    (tmp_path / "compression.raw").write_bytes(b"Title: garbled\nNo. Variables: x\n")
    result = cli(*arguments, signoff_dir=tmp_path)
    assert result.returncode == 1


def test_compression_fails_without_the_current(cli, tmp_path):
    write_idle(tmp_path / "idle.raw")
    time = uneven_time(61 / FREQUENCY)
    write(tmp_path / "compression.raw", [transient_plot(time, {"v(src)": np.sin(1e10 * time),
                                                               "v(rfout)": np.sin(1e10 * time)})])
    result = cli("linearity", "compression", "--freq", FREQUENCY, "--stop", 60, "--span", 20,
                 "--tolerance", 1e-3, "--sweep", -40, -9, signoff_dir=tmp_path)
    assert result.returncode == 1
    assert "ie1" in result.stderr


# report

def write_run(folder, corners=("tt", "ss_hot")):
    for shift, corner in enumerate(corners):
        sweep = folder / "spec" / "compression" / corner
        sweep.mkdir(parents=True)
        levels = [{"pin_dbm": pin, "gain_db": gain - shift, "ic1_ma": 5.5, "drift_pct": 0.0}
                  for pin, gain in ((-9.0, 12.5), (-40.0, 14.0), (-19.0, 13.9), (-12.0, 13.5))]
        (sweep / "compression.json").write_text(json.dumps({"levels": levels, "ip1db_dbm": -10.5 - shift}))
        tones = folder / "spec" / "twotone" / corner
        tones.mkdir(parents=True)
        (tones / "twotone.json").write_text(json.dumps({
            "iip3_dbm": 1.0 - shift, "im3_slope": 2.95,
            "levels": [{"pin_low_dbm": pin} for pin in (-34.0, -30.0, -26.0)]}))


def test_report_without_the_model(cli, tmp_path):
    write_run(tmp_path / "run")
    result = cli("linearity", "report", "--run", tmp_path / "run", "--corners", "tt,ss_hot",
                 "--csv-dir", tmp_path / "csv", "--output", tmp_path / "summary.md", "--no-model")
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "csv" / "compression_ss_hot.csv").read_text().splitlines()
    assert lines[0] == "pin_dbm,gain_transistors_db,gain_model_db"
    assert lines[1:] == ["-40.0000,13.0000,", "-19.0000,12.9000,", "-12.0000,12.5000,", "-9.0000,11.5000,"]
    summary = (tmp_path / "summary.md").read_text()
    assert summary.startswith("<!-- Generated by python3 -m onelna.linearity report")
    assert "| tt | -10.50 | 1.00 | 2.95 |" in summary
    assert "| ss_hot | -11.50 | 0.00 | 2.95 |" in summary


def test_report_fails_without_a_corner_or_the_model(cli, tmp_path):
    write_run(tmp_path / "run", corners=("tt",))
    arguments = ("linearity", "report", "--run", tmp_path / "run", "--csv-dir", tmp_path / "csv",
                 "--output", tmp_path / "summary.md")
    result = cli(*arguments, "--corners", "tt,ff_cold", "--no-model")
    assert result.returncode == 1
    assert "ff_cold" in result.stderr
    result = cli(*arguments, "--corners", "tt")
    assert result.returncode == 1
    assert "modelfit" in result.stderr


def test_twotone_of_an_ngspice_cubic(cli, tmp_path):
    deck = tmp_path / "linearity_cubic.cir"
    deck.write_text((CASES / "linearity_cubic.cir").read_text())
    simulation = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
    assert simulation.returncode == 0, simulation.stdout[-2000:]
    result = cli("linearity", "twotone", "--freqs", FIRST, SECOND, "--stop", BEAT_STOP, "--span", BEAT_SPAN,
                 "--tolerance", 1e-3, signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["iip3_dbm"] == pytest.approx(cubic_intercept_dbm(2.5, -0.4), abs=0.05)
    assert printed["im3_slope"] == pytest.approx(3.0, abs=0.02)


# the bypass mode: no Q1 current, the input switch's channel must settle instead

def run_twotone_settling(cli, folder, tau=None, settle_in_raw="vn1", level_of_idle=0.6):
    time = np.linspace(0, 10e-6, 501)
    write(folder / "idle.raw", [transient_plot(time, {"vn1": np.full_like(time, level_of_idle)})])
    output = lambda time, amplitude, source: 0.5 * source - 0.01 * source**3
    write(folder / "twotone.raw", [two_tone_plot(level, output, current=0.6, seed=index, settle=settle_in_raw, tau=tau)
                                   for index, level in enumerate((-8.0, -4.0, 0.0))])
    return cli("linearity", "twotone", "--freqs", FIRST, SECOND, "--stop", BEAT_STOP, "--span", BEAT_SPAN,
               "--tolerance", 1e-3, "--settle", "vn1", signoff_dir=folder)


def test_twotone_settles_the_named_vector(cli, tmp_path):
    result = run_twotone_settling(cli, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["iip3_dbm"] == pytest.approx(cubic_intercept_dbm(0.5, -0.01), abs=0.05)
    saved = json.loads((tmp_path / "twotone.json").read_text())
    assert saved["settle"] == "vn1" and saved["settle_idle"] == pytest.approx(0.6)


def test_twotone_fails_while_the_named_vector_moves(cli, tmp_path):
    result = run_twotone_settling(cli, tmp_path, tau=4e-9)
    assert result.returncode == 1
    assert "still moves" in result.stderr


def test_twotone_fails_when_the_named_vector_is_missing(cli, tmp_path):
    result = run_twotone_settling(cli, tmp_path, settle_in_raw="ie1")
    assert result.returncode == 1
    assert "vn1" in result.stderr


def test_twotone_fails_off_the_idle_value_of_the_named_vector(cli, tmp_path):
    result = run_twotone_settling(cli, tmp_path, level_of_idle=0.5)
    assert result.returncode == 1
    assert "starts at" in result.stderr
