"""Model of onelna: a two-port of the whole LNA around a describing function of Q1."""

import dataclasses
import json
import math
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.optimize import brentq, root
from scipy.special import i0e, i1e, ive, lambertw

from onelna import MeasurementError
from onelna.noisefig import band_figures

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
KELVIN = 273.15

SMALL_DBM = -40.0
LARGE_DBM = -19.0
SWEEP_STEP_DB = 0.1
SWEEP_STOP_DBM = 10.0
CUBIC_LEVELS_DBM = (-60.0, -50.0)
X_LARGEST = 80.0
# I_n(x) / I_0(x) falls as exp(-n^2 / 2x), so orders up to 12 + 8 sqrt(x) are kept.
BESSEL_MARGIN = 12
BESSEL_SPREAD = 8.0
BALANCE_TOLERANCE = 1e-11
COMPLEX_LISTS = {"s": 3, "harmonic_vbe_collector": 1}


class ModelError(MeasurementError):
    """Parameters or a drive level that the model cannot answer for."""


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + KELVIN) / ELEMENTARY_CHARGE


@dataclass
class Parameters:
    frequency_hz: float
    z0_ohm: float
    temperature_c: float
    band_hz: list
    s: list
    noise_hz: list
    inoise_v: list
    ic1_a: float
    ib1_a: float
    series_ohm: float
    rfeed_ohm: float
    feed_ohm: float
    emitter_ohm: float
    c2_v: float
    c2_knee_v: float
    vbe_source: complex
    out_source: complex
    c2_source: complex
    vbe_collector: complex
    out_collector: complex
    c2_collector: complex
    harmonic_vbe_collector: list

    def __post_init__(self):
        for name in COMPLEX_LISTS:
            try:
                setattr(self, name, np.asarray(getattr(self, name), dtype=complex).tolist())
            except (TypeError, ValueError):
                raise ModelError(f"parameter {name} is garbled ({getattr(self, name)!r})")
        self.check()

    @property
    def vt(self):
        return thermal_voltage(self.temperature_c)

    @property
    def beta(self):
        return self.ic1_a / self.ib1_a

    @property
    def gm0(self):
        """Small-signal gm of Q1's junction."""
        return self.ic1_a / self.vt

    @property
    def g0(self):
        """Small-signal gm at Q1's terminals, behind its series resistance."""
        return self.gm0 / (1.0 + self.series_ohm * self.gm0)

    @property
    def headroom_v(self):
        return self.c2_v - self.c2_knee_v

    @property
    def base_dc_ohm(self):
        """DC resistance in series with Q1's base: Rfeed and the feed behind vb1."""
        return self.rfeed_ohm + self.feed_ohm

    @property
    def bias_ohm(self):
        """Drop of the junction's DC Vbe per rise of Ic1, through base, emitter and series resistance."""
        return self.base_dc_ohm / self.beta + self.emitter_ohm * (1.0 + 1.0 / self.beta) + self.series_ohm

    def network(self):
        return skrf.Network(
            frequency=skrf.Frequency.from_f(np.asarray(self.band_hz), unit="hz"),
            s=np.asarray(self.s, dtype=complex),
            z0=self.z0_ohm,
        )

    def check(self):
        scalars = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        for name, value in scalars.items():
            array = np.asarray(value)
            if array.size == 0:
                raise ModelError(f"parameter {name} is empty")
            if not np.issubdtype(array.dtype, np.number):
                raise ModelError(f"parameter {name} is not a number ({value!r})")
            if not np.all(np.isfinite(array)):
                raise ModelError(f"parameter {name} is not finite ({value!r})")
        for name in ("frequency_hz", "z0_ohm", "ic1_a", "ib1_a", "rfeed_ohm", "c2_v"):
            if scalars[name] <= 0:
                raise ModelError(f"parameter {name} must be positive, got {scalars[name]}")
        for name in ("series_ohm", "feed_ohm", "emitter_ohm"):
            if scalars[name] < 0:
                raise ModelError(f"parameter {name} must not be negative, got {scalars[name]}")
        if self.temperature_c <= -KELVIN:
            raise ModelError(f"temperature {self.temperature_c} C is below absolute zero")
        band = np.asarray(self.band_hz, dtype=float)
        s = np.asarray(self.s)
        if band.ndim != 1 or s.shape != (band.size, 2, 2):
            raise ModelError(f"S must be n x 2 x 2 with n = {band.size}, got {s.shape}")
        if not band.min() <= self.frequency_hz <= band.max():
            raise ModelError(f"{self.frequency_hz:g} Hz lies outside the S-parameter band")
        noise = np.asarray(self.noise_hz, dtype=float)
        if noise.ndim != 1 or np.asarray(self.inoise_v).shape != noise.shape:
            raise ModelError("noise frequencies and densities differ in shape")
        if np.asarray(self.harmonic_vbe_collector).ndim != 1:
            raise ModelError("harmonic_vbe_collector must be a list of complex numbers")

    def to_json(self, path):
        record = {}
        for field in dataclasses.fields(self):
            record[field.name] = _encode(getattr(self, field.name))
        with open(path, "w") as stream:
            json.dump(record, stream, indent=1)
            stream.write("\n")

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as stream:
                record = json.load(stream)
        except OSError as error:
            raise ModelError(f"cannot read parameters {path}: {error.strerror}")
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not valid JSON ({error})")
        if not isinstance(record, dict):
            raise ModelError(f"{path}: expected an object of parameters")
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in record]
        unknown = [name for name in record if name not in names]
        if missing or unknown:
            raise ModelError(f"{path}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
        values = {}
        for field in dataclasses.fields(cls):
            values[field.name] = _decode(field.name, record[field.name], field.type)
        return cls(**values)


def _encode(value):
    if isinstance(value, complex):
        return [value.real, value.imag]
    array = np.asarray(value)
    if np.iscomplexobj(array):
        return np.stack([array.real, array.imag], axis=-1).tolist()
    if array.ndim:
        return array.tolist()
    return float(value)


def _decode(name, value, kind):
    try:
        if kind is complex:
            real, imaginary = value
            return complex(float(real), float(imaginary))
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TypeError
            return float(value)
        array = np.asarray(value, dtype=float)
        if name in COMPLEX_LISTS:
            if array.ndim != COMPLEX_LISTS[name] + 1 or array.shape[-1] != 2:
                raise TypeError
            return (array[..., 0] + 1j * array[..., 1]).tolist()
        if array.ndim != 1:
            raise TypeError
        return array.tolist()
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is garbled ({value!r})")


# Small-signal

def s_at(parameters, frequency_hz=None):
    network = parameters.network()
    frequency = parameters.frequency_hz if frequency_hz is None else frequency_hz
    index = np.flatnonzero(np.isclose(network.f, frequency, rtol=0, atol=1.0))
    if index.size:
        return network.s[index[0]]
    interpolated = network.interpolate(skrf.Frequency.from_f([frequency], unit="hz"), kind="cubic")
    return interpolated.s[0]


def small_signal_gain_db(parameters):
    return 20.0 * math.log10(abs(s_at(parameters)[1, 0]))


def match_db(parameters):
    """Worst S11 and S22 over the band, dB."""
    s = parameters.network().s
    return 20.0 * np.log10(np.max(np.abs(s[:, 0, 0]))), 20.0 * np.log10(np.max(np.abs(s[:, 1, 1])))


def noise_figure_db(parameters):
    """Worst NF over the noise band, referred to a 290 K source of z0."""
    frequency = np.asarray(parameters.noise_hz)
    result = band_figures(frequency, parameters.inoise_v, parameters.z0_ohm, frequency.min(), frequency.max())
    return result["nf_db"]


# Q1's describing function

def fundamental_ratio(x):
    """2 I1(x) / x: the large-signal Gm over Ic / VT at a fixed DC Vbe."""
    x = np.asarray(x, dtype=float)
    small = x < 1e-6
    safe = np.where(small, 1.0, x)
    return np.where(small, 1.0 + x * x / 8.0, 2.0 * i1e(safe) * np.exp(safe) / safe)


def log_mean_ratio(x):
    """ln I0(x): the mean collector current over Ic at a fixed DC Vbe."""
    x = np.asarray(x, dtype=float)
    return x + np.log(i0e(x))


def _lambertw_of_exp(log_argument):
    """W(exp(L)), for L beyond the range of exp as well."""
    log_argument = np.asarray(log_argument, dtype=float)
    result = np.empty_like(log_argument)
    direct = log_argument < 600.0
    result[direct] = np.real(lambertw(np.exp(log_argument[direct])))
    w = log_argument[~direct] - np.log(log_argument[~direct])
    for _ in range(8):
        w = w - (w + np.log(w) - log_argument[~direct]) / (1.0 + 1.0 / w)
    result[~direct] = w
    return result


def shift_for_mean(parameters, log_mean):
    """DC Vbe shift over VT, u, with -u VT = Ic1 (exp(u) M - 1) R, for ln M = LOG_MEAN.

    M is the mean collector current over Ic1 at a fixed DC Vbe and R the bias
    resistance, so u = c - W(c M exp(c)) with c = Ic1 R / VT.
    """
    log_mean = np.asarray(log_mean, dtype=float)
    c = parameters.ic1_a * parameters.bias_ohm / parameters.vt
    if c == 0:
        return np.zeros_like(log_mean)
    return c - _lambertw_of_exp(math.log(c) + c + log_mean)


def bias_shift(parameters, x):
    """The shift for a junction driven by a cosine of x VT, where M = I0(x)."""
    return shift_for_mean(parameters, log_mean_ratio(x))


def junction_gm(parameters, x, settled=True):
    """Fundamental collector current over the junction's vbe amplitude x VT."""
    u = bias_shift(parameters, x) if settled else np.zeros_like(np.asarray(x, dtype=float))
    return parameters.gm0 * np.exp(u) * fundamental_ratio(x)


def terminal_gm(parameters, junction):
    """The same seen at Q1's terminals, across its series resistance."""
    return junction / (1.0 + parameters.series_ohm * junction)


def clip_ratio(amplitude, headroom):
    """Fundamental of a cosine of AMPLITUDE cut off at -HEADROOM, over AMPLITUDE."""
    if headroom <= 0:
        raise ModelError(f"the cascode has no headroom at c2 ({headroom:.3g} V)")
    if amplitude <= headroom:
        return 1.0
    ratio = headroom / amplitude
    angle = math.acos(ratio)
    return 1.0 - (angle - ratio * math.sqrt(1.0 - ratio * ratio)) / math.pi


def source_amplitude(pin_dbm, z0):
    """Open-circuit peak amplitude of a source with PIN available from z0."""
    return math.sqrt(8.0 * z0 * 1e-3 * 10.0 ** (pin_dbm / 10.0))


@dataclass
class Drive:
    x: float
    bias_shift: float
    vbe: complex
    out: complex
    c2: complex
    clip: float
    out_linear: complex
    junction: np.ndarray
    mean_a: float

    @property
    def ratio(self):
        """Output over its small-signal value."""
        return self.out * self.clip / self.out_linear


def fundamental_solve(parameters, pin_dbm, settled=True):
    """Fundamentals at one input level, with the junction's harmonics left out.

    With G(x) the terminal gm of Q1 and G0 its small-signal value, the extra collector
    current (G - G0) vbe drives the same network as the source: vbe = Hs Vs + Zc (G - G0) vbe.
    The junction sees vbe / (1 + rs Gm), which sets x.
    """
    vs = source_amplitude(pin_dbm, parameters.z0_ohm)
    vt = parameters.vt
    linear = abs(parameters.vbe_source) * vs

    def residual(x):
        junction = junction_gm(parameters, x, settled)
        extra = terminal_gm(parameters, junction) - parameters.g0
        terminal = x * vt * (1.0 + parameters.series_ohm * junction)
        return terminal * np.abs(1.0 - parameters.vbe_collector * extra) - linear

    grid = np.concatenate(([0.0], np.geomspace(1e-4 * linear / vt, X_LARGEST, 600)))
    values = residual(grid)
    if not np.all(np.isfinite(values)):
        raise ModelError(f"describing function is not finite at {pin_dbm:g} dBm")
    crossing = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if crossing.size == 0:
        raise ModelError(f"no drive solution at {pin_dbm:g} dBm below x = {X_LARGEST:g}")
    low, high = grid[crossing[0]], grid[crossing[0] + 1]
    x = brentq(lambda value: float(residual(value)), low, high, xtol=1e-14, rtol=1e-14, maxiter=200)

    extra = float(terminal_gm(parameters, junction_gm(parameters, x, settled))) - parameters.g0
    u = float(bias_shift(parameters, x)) if settled else 0.0
    vbe = parameters.vbe_source * vs / (1.0 - parameters.vbe_collector * extra)
    current = extra * vbe
    out = parameters.out_source * vs + parameters.out_collector * current
    c2 = parameters.c2_source * vs + parameters.c2_collector * current
    clip = clip_ratio(abs(c2), parameters.headroom_v)
    mean = parameters.ic1_a * math.exp(u + float(log_mean_ratio(x)))
    return Drive(x, u, vbe, out, c2, clip, parameters.out_source * vs, np.array([x], dtype=complex), mean)


# Harmonic balance at Q1's junction

def exponential_spectrum(junction, highest):
    """Harmonics 0 to HIGHEST of exp(Re sum_k z_k e^(ikt)), z_k = JUNCTION[k - 1].

    Each factor exp(|z| cos(k t + a)) is the Bessel series sum_n I_n(|z|) e^(in(kt + a)),
    and the product of the factors is the convolution of their series. Returns the
    coefficients c_h, with the mean c_0 and the harmonic amplitude 2 c_h, each scaled
    by exp(-sum |z_k|), and the log of that scale.
    """
    series = np.array([1.0 + 0j])
    log_scale = 0.0
    for k, value in enumerate(np.atleast_1d(np.asarray(junction, dtype=complex)), start=1):
        size = abs(value)
        highest_order = int(BESSEL_MARGIN + BESSEL_SPREAD * math.sqrt(size))
        orders = np.arange(-highest_order, highest_order + 1)
        factor = np.zeros(2 * k * orders[-1] + 1, dtype=complex)
        factor[::k] = ive(orders, size) * np.exp(1j * orders * np.angle(value))
        series = np.convolve(series, factor)
        log_scale += size
    middle = series.size // 2
    coefficients = np.zeros(highest + 1, dtype=complex)
    available = series[middle:middle + highest + 1]
    coefficients[:available.size] = available
    return coefficients, log_scale


def harmonic_impedance(parameters):
    """Junction voltage per collector current at 2f, 3f and up: vbe per current less rs.

    The measured responses hold Q1's small-signal gm, which the harmonic currents
    replace, so the loop through G0 is taken back out of them.
    """
    network = np.asarray(parameters.harmonic_vbe_collector, dtype=complex)
    return network / (1.0 + network * parameters.g0) - parameters.series_ohm


def solve(parameters, pin_dbm, settled=True):
    """Fundamentals at one input level, with Q1's junction in harmonic balance.

    The junction voltage is x VT cos(wt) plus harmonics z_k VT, which the collector
    current's own harmonics set across rs and the network: z_k VT = Zk I_k. The
    fundamental obeys the loop of fundamental_solve, and the bias shift follows the
    mean current of the whole waveform.
    """
    vs = source_amplitude(pin_dbm, parameters.z0_ohm)
    vt = parameters.vt
    g0 = parameters.g0
    series = parameters.series_ohm
    loop = parameters.vbe_collector
    impedance = harmonic_impedance(parameters)
    count = impedance.size + 1

    def state(unknowns):
        junction = np.concatenate(([unknowns[0]], unknowns[1::2] + 1j * unknowns[2::2]))
        coefficients, log_scale = exponential_spectrum(junction, count)
        log_mean = math.log(coefficients[0].real) + log_scale
        u = float(shift_for_mean(parameters, log_mean)) if settled else 0.0
        scale = parameters.ic1_a * math.exp(u + log_scale)
        currents = 2.0 * scale * coefficients[1:]
        vbe = junction[0] * vt + series * currents[0]
        return junction, u, currents, vbe, parameters.ic1_a * math.exp(u + log_mean)

    def residual(unknowns):
        junction, _, currents, vbe, _ = state(unknowns)
        drive = abs(vbe * (1.0 + loop * g0) - loop * currents[0]) - abs(parameters.vbe_source) * vs
        balance = junction[1:] - impedance * currents[1:] / vt
        return np.concatenate(([drive / vt], balance.real, balance.imag))

    first = fundamental_solve(parameters, pin_dbm, settled)
    start = np.zeros(2 * count - 1)
    start[0] = first.x
    result = root(residual, start, method="hybr", options={"xtol": 1e-12})
    # hybr can stall at tiny drive with the residual already at rounding level
    settled_enough = np.max(np.abs(residual(result.x))) <= BALANCE_TOLERANCE * start[0]
    if not (result.success or settled_enough) or not np.all(np.isfinite(result.x)) or result.x[0] <= 0:
        raise ModelError(f"no harmonic balance at {pin_dbm:g} dBm ({result.message})")

    junction, u, currents, vbe, mean = state(result.x)
    source = (vbe * (1.0 + loop * g0) - loop * currents[0]) / parameters.vbe_source
    extra = currents[0] - g0 * vbe
    out = parameters.out_source * source + parameters.out_collector * extra
    c2 = parameters.c2_source * source + parameters.c2_collector * extra
    clip = clip_ratio(abs(c2), parameters.headroom_v)
    return Drive(float(result.x[0]), u, vbe, out, c2, clip, parameters.out_source * source, junction, mean)


def gain_db(parameters, pin_dbm):
    """Settled single-tone transducer gain at PIN, 50 ohm in and out."""
    drive = solve(parameters, pin_dbm)
    return small_signal_gain_db(parameters) + 20.0 * math.log10(abs(drive.ratio))


# Compression and intercept, for any gain curve

def compression_point_dbm(gain, start_dbm=SMALL_DBM, stop_dbm=SWEEP_STOP_DBM, step_db=SWEEP_STEP_DB):
    """Input level where GAIN(pin) in dB first falls 1 dB below GAIN(start)."""
    reference = gain(start_dbm)
    levels = np.arange(start_dbm, stop_dbm + step_db / 2, step_db)
    previous = start_dbm
    for level in levels[1:]:
        if gain(level) <= reference - 1.0:
            return brentq(lambda pin: gain(pin) - reference + 1.0, previous, level, xtol=1e-6)
        previous = level
    raise ModelError(f"the gain does not compress by 1 dB between {start_dbm:g} and {stop_dbm:g} dBm")


def intercept_dbm(ratio, levels_dbm=CUBIC_LEVELS_DBM):
    """IIP3 from the cubic term of RATIO(pin), the complex output over its small-signal value.

    At small drive ratio = 1 + k P, and two tones of P each give third-order products
    of |k| P^2 against P, so IIP3 = 1 / |k|. k is extrapolated to zero drive from two levels.
    """
    low, high = levels_dbm
    powers = [1e-3 * 10.0 ** (level / 10.0) for level in (low, high)]
    slopes = [(ratio(level) - 1.0) / power for level, power in zip((low, high), powers)]
    k = (slopes[0] * powers[1] - slopes[1] * powers[0]) / (powers[1] - powers[0])
    if k == 0 or not np.isfinite(k):
        raise ModelError(f"no cubic term at small drive (k = {k})")
    return 10.0 * math.log10(1.0 / abs(k) / 1e-3)


def ip1db_dbm(parameters):
    return compression_point_dbm(lambda pin: gain_db(parameters, pin))


def iip3_bias_dbm(parameters, settled):
    return intercept_dbm(lambda pin: solve(parameters, pin, settled).ratio)


def iip3_dbm(parameters):
    """The lower IIP3 of a feed that follows the tones' beat and one that holds still."""
    return min(iip3_bias_dbm(parameters, True), iip3_bias_dbm(parameters, False))
