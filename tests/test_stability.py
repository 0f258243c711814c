import numpy as np
import pytest

from onelna import MeasurementError, stability
from support import CASES, figures, write_sp


def s_from_z(z, z0=50.0):
    identity = np.eye(2)
    return np.array([(zk - z0 * identity) @ np.linalg.inv(zk + z0 * identity) for zk in z])


def s_from_y(y, z0=50.0):
    identity = np.eye(2)
    return np.array([(identity - z0 * yk) @ np.linalg.inv(identity + z0 * yk) for yk in y])


def tee_z(series_a, series_b, shunt):
    z = np.empty((series_a.size, 2, 2), dtype=complex)
    z[:, 0, 0] = series_a + shunt
    z[:, 1, 1] = series_b + shunt
    z[:, 0, 1] = z[:, 1, 0] = shunt
    return z


def round_to_digits(values, digits=6):
    text = np.vectorize(lambda number: float(f"{number:.{digits}g}"))
    return text(values.real) + 1j * text(values.imag)


# Reflective tee of tests/cases/reflect_sp.cir: lossy arms, lossless shunt C.
# For any tee with a lossless shunt reactance X, K = 1 + 2 ra rb / X^2.
RA, LA, CM, LB, RB = 0.03, 5e-9, 2e-9, 30e-6, 0.002


def reflect_k(frequency):
    omega = 2 * np.pi * frequency
    return 1 + 2 * RA * RB * (omega * CM) ** 2


def reflect_s(frequency):
    omega = 2 * np.pi * frequency
    return s_from_z(tee_z(RA + 1j * omega * LA, RB + 1j * omega * LB, 1 / (1j * omega * CM)))


def test_near_lossless_k_at_full_precision():
    frequency = np.geomspace(10e6, 160e6, 7)
    s = reflect_s(frequency)
    assert np.max(1 - np.abs(s[:, 1, 1])) < 4e-5

    k = stability.rollett_k(s)
    np.testing.assert_allclose(k - 1, reflect_k(frequency) - 1, rtol=1e-5)

    # A six-digit text copy of the same S drops K below 1.
    assert np.min(stability.rollett_k(round_to_digits(s))) < 1


def test_near_lossless_k_from_ngspice():
    frequency, s = stability.read_s(CASES / "reflect_sp_binary.ngraw")
    assert frequency.size == 7
    k = stability.rollett_k(s)
    expected = reflect_k(frequency)
    assert np.all(k > 1)
    # ngspice's own S carries about 1% of K - 1 at the top of this sweep.
    np.testing.assert_allclose(k - 1, expected - 1, rtol=0.02)
    result = stability.stability(frequency, s)
    assert result["k_min_freq_hz"] == pytest.approx(10e6)
    assert result["k_min"] == pytest.approx(expected[0], abs=1e-9)


def test_symmetric_tee_k_and_b1():
    # Symmetric tee: D is the product of the even- and odd-mode reflections,
    # so B1 = 1 - |Ge Go|^2 = a + e - a e with a = 1 - |Go|^2, e = 1 - |Ge|^2.
    z0, r, inductance, capacitance = 50.0, 0.05, 1e-9, 2e-12
    for name in ("tee_sp_binary.ngraw", "tee_sp_ascii.ngraw"):
        frequency, s = stability.read_s(CASES / name)
        omega = 2 * np.pi * frequency
        x_arm = omega * inductance
        x_shunt = -1 / (omega * capacitance)
        odd = 4 * r * z0 / ((r + z0) ** 2 + x_arm**2)
        even = 4 * r * z0 / ((r + z0) ** 2 + (x_arm + 2 * x_shunt) ** 2)
        np.testing.assert_allclose(stability.b1(s), odd + even - odd * even, rtol=1e-6)
        np.testing.assert_allclose(stability.rollett_k(s) - 1, 2 * r**2 / x_shunt**2, rtol=1e-4)


def test_active_two_port_k_below_one():
    # Gain stage with feedback capacitance, from Y: y21 = gm - j w Cf, y12 = -j w Cf
    frequency, s = stability.read_s(CASES / "active_sp_binary.ngraw")
    omega = 2 * np.pi * frequency
    y11 = 1 / 1e3 + 1j * omega * 20e-15
    y12 = -1j * omega * 20e-15
    y21 = 0.05 - 1j * omega * 20e-15
    expected = (2 * y11.real * y11.real - (y12 * y21).real) / np.abs(y12 * y21)
    k = stability.rollett_k(s)
    np.testing.assert_allclose(k, expected, rtol=1e-9)
    assert np.all(k < 1)
    assert stability.stability(frequency, s)["k_min"] == pytest.approx(expected.min(), rel=1e-9)


def test_agrees_with_scikit_rf_on_ordinary_data():
    rng = np.random.default_rng(7)
    s = 0.5 * (rng.normal(size=(40, 2, 2)) + 1j * rng.normal(size=(40, 2, 2)))
    net = stability.network(np.linspace(1e9, 2e9, 40), s)
    np.testing.assert_allclose(stability.rollett_k(s), net.stability, rtol=1e-12)
    det = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    b1 = 1 + np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 - np.abs(det) ** 2
    np.testing.assert_allclose(stability.b1(s), b1, atol=1e-14)


def pad(series, shunt):
    """Resistive L-pad: SERIES between the ports, SHUNT across port 1."""
    y = np.array([[[1 / series + 1 / shunt, -1 / series], [-1 / series, 1 / series]]])
    return s_from_y(y)[0]


PADS = {"light": pad(1.0, 1e4), "heavy": pad(20.0, 200.0)}


@pytest.mark.parametrize("order", [("light", "heavy"), ("heavy", "light")])
def test_worst_in_both_orders(order):
    frequency = np.array([1e9, 2e9])
    s = np.array([PADS[order[0]], PADS[order[1]]])
    k = stability.rollett_k(s)
    b = stability.b1(s)
    result = stability.stability(frequency, s)
    light = order.index("light")
    assert result["k_min"] == k[light] and k[light] < k[1 - light]
    assert result["k_min_freq_hz"] == frequency[light]
    assert result["b1_min"] == b.min() and b[0] != b[1]


def test_cli(tmp_path, cli):
    frequency = np.geomspace(10e6, 160e6, 7)
    write_sp(tmp_path / "stab.raw", frequency, reflect_s(frequency))
    run = cli("stability", "stab.raw", "--f0", "40e6", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert set(printed) == {"k_min", "b1_min", "k_min_freq_hz", "peak_excess_db", "peak_freq_hz"}
    assert printed["k_min"] == pytest.approx(reflect_k(frequency)[0], abs=1e-10)
    assert printed["k_min"] > 1
    assert printed["k_min_freq_hz"] == pytest.approx(10e6)


# Series R-L-C between the ports: S21 = 2 Z0 / (2 Z0 + Z), largest at resonance.
SERIES_R, SERIES_L = 10.0, 5e-9
RESONANCE = 3e9
SERIES_C = 1 / ((2 * np.pi * RESONANCE) ** 2 * SERIES_L)


def series_s(frequency):
    omega = 2 * np.pi * frequency
    y = 1 / (SERIES_R + 1j * omega * SERIES_L + 1 / (1j * omega * SERIES_C))
    return s_from_y(np.array([[[yk, -yk], [-yk, yk]] for yk in y]))


def series_s21(frequency):
    omega = 2 * np.pi * frequency
    return 100 / (100 + SERIES_R + 1j * (omega * SERIES_L - 1 / (omega * SERIES_C)))


def test_cli_peak_below_band(tmp_path, cli):
    frequency = np.array([10e6, 1e9, 2e9, RESONANCE, 5e9, stability.F0, 10e9, 40.2e9])
    write_sp(tmp_path / "stab.raw", frequency, series_s(frequency))
    run = cli("stability", "stab.raw", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    expected = 20 * np.log10(100 / 110 / abs(series_s21(stability.F0)))
    assert expected > 3
    assert printed["peak_excess_db"] == pytest.approx(expected, abs=1e-4)
    assert printed["peak_freq_hz"] == pytest.approx(RESONANCE)


def test_peak_at_band_centre_is_zero():
    frequency = np.array([1e9, 3e9, stability.F0, 20e9])
    s21 = np.array([0.1, 2.0, 5.0, 1.0])
    excess, peak_frequency, at_f0 = stability.peak_excess(frequency, s21)
    assert excess == 0.0 and peak_frequency == stability.F0
    assert at_f0 == pytest.approx(20 * np.log10(5.0))


def test_peak_outside_band():
    # 4 at 3 GHz against 2 at the band centre is 6.02 dB, never 12.04 or -6.02
    frequency = np.array([1e9, 3e9, stability.F0, 20e9])
    s21 = np.array([0.1, 4.0j, -2.0, 1.0])
    excess, peak_frequency, _ = stability.peak_excess(frequency, s21)
    assert excess == pytest.approx(20 * np.log10(2.0), abs=1e-12)
    assert peak_frequency == 3e9


@pytest.mark.parametrize("order", [(3.0, 4.0), (4.0, 3.0)])
def test_larger_of_two_peaks_in_both_orders(order):
    frequency = np.array([1e9, 3e9, stability.F0, 15e9, 40e9])
    s21 = np.array([0.1, order[0], 2.0, order[1], 0.5])
    excess, peak_frequency, _ = stability.peak_excess(frequency, s21)
    assert excess == pytest.approx(20 * np.log10(2.0), abs=1e-12)
    assert peak_frequency == (3e9 if order[0] > order[1] else 15e9)


def test_band_centre_between_points():
    # 20 dB at 6 GHz and 14 dB at 8 GHz, read linearly in log frequency
    frequency = np.array([1e9, 6e9, 8e9, 20e9])
    s21 = np.array([0.5, 10.0, 10 ** (14 / 20), 1.0])
    excess, _, at_f0 = stability.peak_excess(frequency, s21)
    share = np.log(stability.F0 / 6e9) / np.log(8e9 / 6e9)
    assert at_f0 == pytest.approx(20 - 6 * share, abs=1e-9)
    assert excess == pytest.approx(6 * share, abs=1e-9)


@pytest.mark.parametrize("frequency, s21, message", [
    ([1e9, 2e9, 3e9], [1.0, 2.0, 1.0], "outside the sweep"),
    ([stability.F0], [1.0], "two or more"),
    ([1e9, 10e9], [1.0, np.nan], "NaN"),
    ([1e9, 10e9], [1.0, 0.0], "zero"),
    ([10e9, 1e9], [1.0, 2.0], "rising"),
    ([1e9, 5e9, 10e9], [1.0, 2.0], "two or more"),
])
def test_garbled_sweep_fails(frequency, s21, message):
    with pytest.raises(MeasurementError, match=message):
        stability.peak_excess(np.array(frequency), np.array(s21))


def test_cli_fails_on_missing_vector(tmp_path, cli):
    frequency = np.geomspace(10e6, 160e6, 7)
    path = write_sp(tmp_path / "stab.raw", frequency, reflect_s(frequency))
    path.write_bytes(path.read_bytes().replace(b"S_2_2", b"S_2_3"))
    run = cli("stability", path)
    assert run.returncode != 0 and run.stdout == ""
    assert "S_2_2" in run.stderr


def test_cli_fails_on_missing_file(tmp_path, cli):
    run = cli("stability", "stab.raw", signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "cannot read" in run.stderr


def test_nan_fails():
    s = reflect_s(np.array([10e6, 20e6]))
    s[1, 0, 0] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        stability.stability(np.array([10e6, 20e6]), s)
