import numpy as np
import pytest

from onelna import MeasurementError, noisefig, rawfile
from onelna.noisefig import BOLTZMANN, T0
from support import CASES, figures, write

RS = 50.0


def density_for_nf(nf_db, rs=RS):
    """Input noise density that gives NF_DB from a source of RS at 290 K."""
    return np.sqrt((10 ** (np.asarray(nf_db) / 10) - 1) * 4 * BOLTZMANN * T0 * rs)


def write_noise(path, frequency, inoise):
    return write(path, [("Noise Spectral Density Curves", [
        ("frequency", "frequency", np.asarray(frequency, dtype=float)),
        ("inoise_spectrum", "voltage", np.asarray(inoise, dtype=float)),
        ("onoise_spectrum", "voltage", 3 * np.asarray(inoise, dtype=float)),
    ])])


def test_three_db_resistor():
    # A noisy 50 ohm in series with a noiseless 50 ohm source: F = 2
    inoise = np.sqrt(4 * BOLTZMANN * T0 * 50.0)
    assert noisefig.noise_figure_db(inoise, 50.0) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert noisefig.noise_figure_db(0.0, 50.0) == 0.0


def test_ngspice_noise_run():
    # Noiseless source and load at 290 K with a noisy R-C shunt: F = 1 + Rp Rs / |Zp|^2
    (plot,) = rawfile.read(CASES / "noise_shunt_binary.ngraw")
    frequency = plot["frequency"].real
    zp = 100.0 + 1 / (1j * 2 * np.pi * frequency * 1e-12)
    expected = 10 * np.log10(1 + 100.0 * RS / np.abs(zp) ** 2)
    np.testing.assert_allclose(noisefig.noise_figure_db(plot["inoise_spectrum"], RS), expected, atol=1e-5)

    result = noisefig.band_figures(frequency, plot["inoise_spectrum"], RS, 1.5e9, 8e9)
    inside = (frequency >= 1.5e9) & (frequency <= 8e9)
    assert result["nf_db"] == pytest.approx(expected[inside].max(), abs=1e-5)
    assert result["nf_db"] > expected[inside].min() + 0.5


@pytest.mark.parametrize("rising", [True, False])
def test_worst_and_mid_in_both_orders(rising):
    frequency = np.array([6.80e9, 6.905e9, 6.95e9, 6.98e9, 7.0e9, 7.02e9, 7.065e9, 7.2e9])
    nf = np.array([9.0, 2.0, 2.2, 2.5, 2.6, 2.7, 3.1, 9.0])
    if not rising:
        nf = np.concatenate(([9.0], nf[1:-1][::-1], [9.0]))
    result = noisefig.band_figures(frequency, density_for_nf(nf), RS, 6.905e9, 7.065e9)
    assert result["nf_db"] == pytest.approx(3.1, abs=1e-9)
    assert result["nf_mid_db"] == pytest.approx(2.5 if rising else 2.6, abs=1e-9)


def test_band_needs_two_points():
    frequency = np.array([6.0e9, 6.985e9, 8.0e9])
    with pytest.raises(MeasurementError, match="need 2"):
        noisefig.band_figures(frequency, density_for_nf([3, 3, 3]), RS, 6.905e9, 7.065e9)


def test_nan_fails():
    with pytest.raises(MeasurementError, match="NaN"):
        noisefig.noise_factor(np.array([1e-9, np.nan]), RS)


def test_cli(tmp_path, cli):
    frequency = np.linspace(6.8e9, 7.2e9, 41) + 2.5e6
    nf = 2.0 + 1e-9 * (frequency - 6.8e9)
    write_noise(tmp_path / "noise.raw", frequency, density_for_nf(nf))
    run = cli("noisefig", "noise.raw", "--rs", 50, "--band", 6.905e9, 7.065e9, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert printed["nf_db"] == pytest.approx(2.0 + 1e-9 * (7.0625e9 - 6.8e9), abs=1e-6)
    assert printed["nf_mid_db"] == pytest.approx(2.0 + 1e-9 * (6.9825e9 - 6.8e9), abs=1e-6)


def test_cli_rs_scales(tmp_path, cli):
    # The same density is half as bad against 100 ohm: F - 1 halves.
    frequency = np.linspace(6.9e9, 7.1e9, 5)
    write_noise(tmp_path / "noise.raw", frequency, density_for_nf(np.full(5, 10 * np.log10(3))))
    run = cli("noisefig", tmp_path / "noise.raw", "--rs", 100, "--band", 6.905e9, 7.065e9)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_cli_fails_on_missing_vector(tmp_path, cli):
    path = write(tmp_path / "noise.raw", [("Noise Spectral Density Curves", [
        ("frequency", "frequency", np.linspace(6.9e9, 7.1e9, 5)),
        ("onoise_spectrum", "voltage", np.full(5, 1e-9)),
    ])])
    run = cli("noisefig", path, "--rs", 50, "--band", 6.905e9, 7.065e9)
    assert run.returncode != 0 and run.stdout == ""
    assert "inoise_spectrum" in run.stderr


def test_cli_fails_on_garbled_file(tmp_path, cli):
    path = write_noise(tmp_path / "noise.raw", np.linspace(6.9e9, 7.1e9, 5), np.full(5, 1e-9))
    path.write_bytes(path.read_bytes()[:-20])
    run = cli("noisefig", path, "--rs", 50, "--band", 6.905e9, 7.065e9)
    assert run.returncode != 0 and run.stdout == ""
    assert "truncated" in run.stderr


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cost_is_the_largest_rise_in_either_order(tmp_path, cli, order):
    frequency = np.linspace(6.9e9, 7.07e9, 5)
    reference = np.array([2.0, 2.0, 2.0, 2.0, 2.0])
    rises = [np.array([0.05, 0.15, 0.1, 0.3, 0.02]), np.array([0.02, 0.3, 0.1, 0.15, 0.05])][order[0]]
    write_noise(tmp_path / "noise.raw", frequency, density_for_nf(reference + rises))
    write_noise(tmp_path / "noise_ref.raw", frequency, density_for_nf(reference))
    run = cli("noisefig", "noise.raw", "--rs", 50, "--band", 6.905e9, 7.065e9, "--reference", "noise_ref.raw",
              signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    # the 6.9 and 7.07 GHz points lie outside the band
    assert figures(run.stdout)["nf_cost_db"] == pytest.approx(0.3, abs=1e-9)


def test_cost_has_a_sign(tmp_path, cli):
    frequency = np.linspace(6.91e9, 7.06e9, 5)
    write_noise(tmp_path / "noise.raw", frequency, density_for_nf(np.full(5, 2.0)))
    write_noise(tmp_path / "noise_ref.raw", frequency, density_for_nf(np.full(5, 2.4)))
    run = cli("noisefig", "noise.raw", "--rs", 50, "--band", 6.905e9, 7.065e9, "--reference", "noise_ref.raw",
              signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["nf_cost_db"] == pytest.approx(-0.4, abs=1e-9)


def test_cost_fails_on_other_frequencies(tmp_path, cli):
    write_noise(tmp_path / "noise.raw", np.linspace(6.91e9, 7.06e9, 5), density_for_nf(np.full(5, 2.0)))
    write_noise(tmp_path / "noise_ref.raw", np.linspace(6.91e9, 7.06e9, 6), density_for_nf(np.full(6, 2.0)))
    run = cli("noisefig", "noise.raw", "--rs", 50, "--band", 6.905e9, 7.065e9, "--reference", "noise_ref.raw",
              signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""


def test_cost_fails_on_a_missing_reference(tmp_path, cli):
    write_noise(tmp_path / "noise.raw", np.linspace(6.91e9, 7.06e9, 5), density_for_nf(np.full(5, 2.0)))
    run = cli("noisefig", "noise.raw", "--rs", 50, "--band", 6.905e9, 7.065e9, "--reference", "noise_ref.raw",
              signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "noise_ref.raw" in run.stderr
