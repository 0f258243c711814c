import dataclasses
import json
import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import iv

from onelna import model
from onelna.model import ModelError, Parameters

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def parameters(**changes):
    """A small hand-made LNA: 14 dB, 5 mA, Rfeed 2 kohm, beta 500."""
    band = [6.905e9, 6.985e9, 7.065e9]
    s = [[[0.2 + 0.1j, 0.01], [5.0 + 0.2j, 0.2 - 0.1j]]] * 3
    values = dict(
        frequency_hz=6.985e9, z0_ohm=50.0, temperature_c=27.0,
        band_hz=band, s=s, noise_hz=band, inoise_v=[5e-10] * 3,
        ic1_a=5e-3, ib1_a=1e-5, series_ohm=1.0, rfeed_ohm=2000.0, feed_ohm=50.0, emitter_ohm=0.25,
        c2_v=1.8, c2_knee_v=0.7,
        vbe_source=complex(-0.08, -0.34), out_source=complex(-1.0, 2.4), c2_source=complex(2.0, 4.0),
        vbe_collector=complex(-2.5, -0.4), out_collector=complex(-19.0, -18.0), c2_collector=complex(-45.0, 5.0),
        harmonic_vbe_collector=[complex(-1.7, -0.6), complex(-2.4, -1.8), complex(-4.5, -1.8)],
    )
    values.update(changes)
    return Parameters(**values)


def vt_at(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# The exponential device

@pytest.mark.parametrize("x", [0.01, 0.3, 1.0, 2.5, 8.0, 30.0])
def test_exponential_fundamental_and_mean_against_an_fft(x):
    t = np.arange(4096) * 2 * np.pi / 4096
    spectrum = np.fft.rfft(np.exp(x * np.cos(t))) / t.size
    mean = spectrum[0].real
    fundamental = 2 * abs(spectrum[1])
    assert float(model.fundamental_ratio(x)) * x == pytest.approx(fundamental, rel=1e-9)
    assert math.exp(float(model.log_mean_ratio(x))) == pytest.approx(mean, rel=1e-9)


def test_fundamental_ratio_is_two_i1_over_x():
    x = np.array([1e-8, 1e-3, 0.5, 1.0, 4.0])
    assert model.fundamental_ratio(x) == pytest.approx(2 * iv(1, x) / x, rel=1e-12)


# Bias shift under drive

def expected_shift(ic1, rfeed, feed, beta, emitter, series, celsius, x):
    """-u VT = dIc (Rb / beta + Re (1 + 1/beta) + rs), dIc = Ic1 (exp(u) I0(x) - 1), by bisection."""
    vt = vt_at(celsius)
    resistance = (rfeed + feed) / beta + emitter * (1 + 1 / beta) + series

    def balance(u):
        return -u * vt - ic1 * (math.exp(u) * iv(0, x) - 1) * resistance

    return brentq(balance, -x - 5, 0.0, xtol=1e-15)


@pytest.mark.parametrize("x", [0.05, 0.7, 2.0, 6.0])
def test_bias_shift_known_answer(x):
    lna = parameters()
    wanted = expected_shift(5e-3, 2000.0, 50.0, 500.0, 0.25, 1.0, 27.0, x)
    assert float(model.bias_shift(lna, x)) == pytest.approx(wanted, rel=1e-9, abs=1e-12)


def test_bias_shift_small_drive_limit():
    """For small x, u = -c x^2 / (4 (1 + c)) with c = Ic1 R / VT."""
    x = 1e-3
    resistance = 2050.0 / 500.0 + 0.25 * (1 + 1 / 500.0) + 1.0
    c = 5e-3 * resistance / vt_at(27.0)
    assert float(model.bias_shift(parameters(), x)) == pytest.approx(-c * x * x / (4 * (1 + c)), rel=1e-4)


@pytest.mark.parametrize("change", [
    dict(rfeed_ohm=4000.0), dict(rfeed_ohm=1000.0), dict(ib1_a=2e-5), dict(ib1_a=5e-6),
    dict(temperature_c=27.0 + 300.15), dict(emitter_ohm=0.5), dict(series_ohm=2.0),
])
def test_bias_shift_catches_a_slip(change):
    """A factor of 2 in Rfeed, beta, VT or a resistance moves the shift."""
    right = expected_shift(5e-3, 2000.0, 50.0, 500.0, 0.25, 1.0, 27.0, 1.0)
    assert right < 0
    shifted = float(model.bias_shift(parameters(**change), 1.0))
    assert abs(shifted - right) > 0.01 * abs(right)


def test_bias_shift_beyond_the_range_of_exp():
    lna = parameters()
    x = 700.0
    u = float(model.bias_shift(lna, x))
    vt = lna.vt
    mean = math.exp(u + float(model.log_mean_ratio(x)))
    assert -u * vt == pytest.approx(lna.ic1_a * (mean - 1) * lna.bias_ohm, rel=1e-9)


# Junction waveform with harmonics

@pytest.mark.parametrize("x", [0.01, 0.7, 3.0, 25.0])
def test_spectrum_of_one_cosine_is_the_bessel_series(x):
    coefficients, log_scale = model.exponential_spectrum([x], 4)
    assert np.real(coefficients) * math.exp(log_scale) == pytest.approx([iv(n, x) for n in range(5)], rel=1e-10)
    assert np.imag(coefficients) == pytest.approx(np.zeros(5), abs=1e-15)


def test_spectrum_of_several_harmonics_against_an_fft():
    junction = np.array([1.3, 0.4 - 0.7j, 0.2 + 0.1j, -0.05j])
    theta = np.arange(4096) * 2 * np.pi / 4096
    wave = np.exp(np.real(junction @ np.exp(1j * np.outer(np.arange(1, 5), theta))))
    wanted = [np.mean(wave * np.exp(-1j * h * theta)) for h in range(7)]
    coefficients, log_scale = model.exponential_spectrum(junction, 6)
    assert coefficients * math.exp(log_scale) == pytest.approx(wanted, rel=1e-9, abs=1e-13)


# Drive solution

def test_open_loop_drive_has_the_closed_form():
    lna = parameters(vbe_collector=0j, series_ohm=0.0, harmonic_vbe_collector=[0j] * 3)
    pin = -25.0
    vs = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
    drive = model.solve(lna, pin, settled=False)
    x = abs(lna.vbe_source) * vs / vt_at(27.0)
    assert drive.x == pytest.approx(x, rel=1e-10)
    extra = lna.gm0 * (2 * iv(1, x) / x - 1) * lna.vbe_source * vs
    ratio = (lna.out_source * vs + lna.out_collector * extra) / (lna.out_source * vs)
    assert drive.ratio == pytest.approx(ratio, rel=1e-10)


def test_fundamental_drive_satisfies_the_loop_equation():
    lna = parameters()
    drive = model.fundamental_solve(lna, -19.0)
    vs = model.source_amplitude(-19.0, 50.0)
    junction = float(model.junction_gm(lna, drive.x))
    extra = junction / (1 + lna.series_ohm * junction) - lna.g0
    assert drive.vbe == pytest.approx(lna.vbe_source * vs + lna.vbe_collector * extra * drive.vbe, rel=1e-9)
    assert drive.x * lna.vt * (1 + lna.series_ohm * junction) == pytest.approx(abs(drive.vbe), rel=1e-9)


def test_harmonic_drive_satisfies_the_balance():
    """Junction harmonics z_k VT = (Zk / (1 + Zk G0) - rs) I_k, fundamental and bias as in the loop."""
    lna = parameters()
    drive = model.solve(lna, -12.0)
    theta = np.arange(4096) * 2 * np.pi / 4096
    phase = np.exp(1j * np.outer(np.arange(1, 5), theta))
    wave = np.exp(np.real(drive.junction @ phase))
    scale = lna.ic1_a * math.exp(drive.bias_shift)
    currents = 2 * scale * np.array([np.mean(wave * np.exp(-1j * k * theta)) for k in range(1, 5)])
    mean = scale * np.mean(wave)
    assert abs(drive.junction[1]) > 0.02

    network = np.array(lna.harmonic_vbe_collector)
    wanted = (network / (1 + network * lna.g0) - lna.series_ohm) * currents[1:]
    assert drive.junction[1:] * lna.vt == pytest.approx(wanted, rel=1e-8, abs=1e-12)
    assert drive.vbe == pytest.approx(drive.junction[0] * lna.vt + lna.series_ohm * currents[0], rel=1e-9)
    vs = model.source_amplitude(-12.0, 50.0)
    source = (drive.vbe - lna.vbe_collector * (currents[0] - lna.g0 * drive.vbe)) / lna.vbe_source
    assert abs(source) == pytest.approx(vs, rel=1e-9)
    assert -drive.bias_shift * lna.vt == pytest.approx((mean - lna.ic1_a) * lna.bias_ohm, rel=1e-8)
    assert drive.mean_a == pytest.approx(mean, rel=1e-9)


def exact_series_fundamental(ic1, series, amplitude, vt):
    """Memoryless exp behind rs, driven by a cosine, junction held at its idle DC voltage.

    Ic = Ic1 exp(vj / VT) with vj + rs Ic = a cos(t) + C, and C such that vj has no mean.
    """
    theta = np.arange(2048) * 2 * np.pi / 2048

    def current(offset):
        wave = []
        for value in amplitude * np.cos(theta) + offset:
            wave.append(brentq(lambda i: vt * math.log(i / ic1) + series * i - value, 1e-12, 1.0, xtol=1e-16))
        return np.array(wave)

    offset = brentq(lambda c: np.mean(np.log(current(c) / ic1)), 0.0, series * ic1 * 20, xtol=1e-15)
    wave = current(offset)
    return 2 * np.mean(wave * np.cos(theta))


def test_series_resistance_takes_the_harmonics_as_a_memoryless_junction():
    """A stiff cosine across Q1 gives the fundamental of an exponential behind rs."""
    vt = vt_at(27.0)
    lna = parameters(vbe_collector=0j, vbe_source=1 + 0j, series_ohm=1.5, harmonic_vbe_collector=[0j] * 11)
    pin = 10 * math.log10(0.06 ** 2 / (8 * 50 * 1e-3))
    drive = model.solve(lna, pin, settled=False)
    fundamental = (drive.vbe - drive.junction[0] * vt) / lna.series_ohm
    exact = exact_series_fundamental(5e-3, 1.5, 0.06, vt)
    assert abs(drive.vbe) == pytest.approx(0.06, rel=1e-9)
    assert abs(fundamental) == pytest.approx(exact, rel=2e-3)

    # the fundamental alone would put rs only in series with the fundamental current
    first = model.fundamental_solve(lna, pin, settled=False)
    assert (abs(first.vbe) - first.x * vt) / lna.series_ohm > 1.04 * exact


def test_small_signal_gain_is_s21():
    lna = parameters()
    assert model.small_signal_gain_db(lna) == pytest.approx(20 * math.log10(abs(complex(5.0, 0.2))), abs=1e-12)
    assert model.gain_db(lna, -60.0) == pytest.approx(model.small_signal_gain_db(lna), abs=1e-4)


@pytest.mark.parametrize("ratio", [1.0, 0.8, 0.5, 0.1, 1e-3])
def test_clip_against_an_fft(ratio):
    t = np.arange(8192) * 2 * np.pi / 8192
    wave = np.maximum(np.cos(t), -ratio)
    fundamental = 2 * abs(np.fft.rfft(wave)[1]) / t.size
    assert model.clip_ratio(1.0, ratio) == pytest.approx(fundamental, rel=1e-6)


def test_clip_needs_headroom():
    with pytest.raises(ModelError):
        model.clip_ratio(0.1, 0.0)


# Compression and intercept

def test_pure_cubic_intercept_lies_964_db_above_its_compression():
    """y = x - c x^3 in source amplitude: IIP3 and iP1dB are 9.64 dB apart."""
    c = 1.0

    def ratio(pin):
        amplitude = model.source_amplitude(pin, 50.0)
        return 1 - 0.75 * c * amplitude ** 2

    compression = model.compression_point_dbm(lambda pin: 20 * math.log10(abs(ratio(pin))))
    intercept = model.intercept_dbm(ratio)
    assert intercept - compression == pytest.approx(9.636, abs=0.005)
    assert intercept == pytest.approx(10 * math.log10(4 / (3 * c) / (8 * 50) / 1e-3), abs=1e-6)


def test_expanding_cubic_has_the_same_intercept():
    c = 1.0
    compressing = model.intercept_dbm(lambda pin: 1 - 0.75 * c * model.source_amplitude(pin, 50.0) ** 2)
    expanding = model.intercept_dbm(lambda pin: 1 + 0.75 * c * model.source_amplitude(pin, 50.0) ** 2)
    assert expanding == pytest.approx(compressing, abs=1e-9)


def test_no_compression_is_an_error():
    with pytest.raises(ModelError):
        model.compression_point_dbm(lambda pin: 14.0)


def test_linear_curve_has_no_intercept():
    with pytest.raises(ModelError):
        model.intercept_dbm(lambda pin: 1.0)


def test_model_compresses_and_reports_the_lower_intercept():
    lna = parameters()
    compression = model.ip1db_dbm(lna)
    assert -40 < compression < 10
    assert model.gain_db(lna, compression) == pytest.approx(model.gain_db(lna, -40.0) - 1, abs=1e-4)
    held = model.iip3_bias_dbm(lna, settled=False)
    settled = model.iip3_bias_dbm(lna, settled=True)
    assert model.iip3_dbm(lna) == min(held, settled)


def test_noise_figure_against_its_definition():
    lna = parameters()
    factor = 1 + (5e-10) ** 2 / (4 * BOLTZMANN * 290.0 * 50.0)
    assert model.noise_figure_db(lna) == pytest.approx(10 * math.log10(factor), rel=1e-12)


# Parameters on file

def test_json_round_trip(tmp_path):
    lna = parameters()
    lna.to_json(tmp_path / "p.json")
    back = Parameters.from_json(tmp_path / "p.json")
    assert back == lna
    assert model.gain_db(back, -19.0) == model.gain_db(lna, -19.0)


def test_missing_file(tmp_path):
    with pytest.raises(ModelError):
        Parameters.from_json(tmp_path / "none.json")


def test_bad_json(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"frequency_hz": 6.985e9,')
    with pytest.raises(ModelError):
        Parameters.from_json(path)


@pytest.mark.parametrize("name, value", [
    ("ic1_a", float("nan")), ("ic1_a", "5 mA"), ("ic1_a", None), ("rfeed_ohm", -1.0),
    ("vbe_source", [1.0]), ("vbe_source", [1.0, float("inf")]), ("s", [[1, 2], [3, 4]]), ("inoise_v", [1e-9]),
    ("temperature_c", -300.0), ("frequency_hz", 8e9),
    ("harmonic_vbe_collector", [1.0, 2.0]), ("harmonic_vbe_collector", []),
    ("harmonic_vbe_collector", [[1.0, "x"]]), ("harmonic_vbe_collector", [[[1.0, 2.0]]]),
])
def test_garbled_parameter(tmp_path, name, value):
    path = tmp_path / "p.json"
    parameters().to_json(path)
    record = json.loads(path.read_text())
    record[name] = value
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError):
        Parameters.from_json(path)


@pytest.mark.parametrize("name", [field.name for field in dataclasses.fields(Parameters)])
def test_missing_parameter(tmp_path, name):
    path = tmp_path / "p.json"
    parameters().to_json(path)
    record = json.loads(path.read_text())
    del record[name]
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError):
        Parameters.from_json(path)


def test_unknown_parameter(tmp_path):
    path = tmp_path / "p.json"
    parameters().to_json(path)
    record = json.loads(path.read_text())
    record["rfeed"] = 1.0
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError):
        Parameters.from_json(path)


def test_nan_in_memory():
    with pytest.raises(ModelError):
        parameters(out_collector=complex(float("nan"), 0))
