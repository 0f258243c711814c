"""Rollett K, B1 and the |S21| peak of a two-port from its complex S-parameters."""

import argparse

import numpy as np
import skrf

from onelna import MeasurementError, figure, resolve, run_cli
from onelna.rawfile import vectors

F0 = 6.985e9


def network(frequency, s, z0=50.0):
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] != frequency.size:
        raise MeasurementError(f"S must be n x 2 x 2 with n = {frequency.size}, got {s.shape}")
    if frequency.size == 0:
        raise MeasurementError("no frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s))):
        raise MeasurementError("S-parameters or frequencies hold NaN or infinity")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def _one_minus_squared(magnitude):
    return (1.0 - magnitude) * (1.0 + magnitude)


def rollett_k(s):
    """K = (1 - |S11|^2 - |S22|^2 + |det S|^2) / (2 |S12 S21|), one value a frequency.

    skrf's Network.stability evaluates this textbook form, whose numerator loses
    its digits when |S11|, |S22| and |det S| are all near 1 and S12 S21 is tiny
    (the stab bench near 10 MHz). We expand |det S|^2 so that the numerator reads
    (1 - |S11|^2)(1 - |S22|^2) + |S12 S21|^2 - 2 Re(S11 S22 conj(S12 S21)),
    which keeps its precision there and equals the textbook form elsewhere.
    """
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    product = s12 * s21
    numerator = (
        _one_minus_squared(np.abs(s11)) * _one_minus_squared(np.abs(s22))
        + np.abs(product) ** 2
        - 2.0 * np.real(s11 * s22 * np.conj(product))
    )
    denominator = 2.0 * np.abs(product)
    k = np.full(numerator.shape, np.inf)
    np.divide(numerator, denominator, out=k, where=denominator > 0)
    return k


def b1(s):
    """B1 = 1 + |S11|^2 - |S22|^2 - |det S|^2, expanded as K is."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    product = s12 * s21
    return (
        _one_minus_squared(np.abs(s22)) * (1.0 + np.abs(s11) ** 2)
        - np.abs(product) ** 2
        + 2.0 * np.real(s11 * s22 * np.conj(product))
    )


def stability(frequency, s):
    """Return k_min, b1_min and the frequency of k_min."""
    net = network(frequency, s)
    k = rollett_k(net.s)
    b = b1(net.s)
    if not np.all(np.isfinite(k)):
        raise MeasurementError("K is undefined where S12 S21 is zero")
    worst = int(np.argmin(k))
    return {"k_min": float(k[worst]), "b1_min": float(np.min(b)), "k_min_freq_hz": float(net.f[worst])}


def peak_excess(frequency, s21, f0=F0):
    """Return the largest |S21| less |S21| at F0 (dB), its frequency and |S21| at F0 (dB).

    |S21| at F0 is interpolated linearly in dB against log frequency between the
    two points either side, which is exact when F0 is a point of the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(s21, dtype=complex))
    if magnitude.shape != frequency.shape or frequency.size < 2:
        raise MeasurementError(f"need two or more S21 points, one a frequency, got {magnitude.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasurementError("S21 or frequencies hold NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasurementError(f"f0 = {f0:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")

    upper = int(np.clip(np.searchsorted(frequency, f0), 1, frequency.size - 1))
    around = slice(upper - 1, upper + 1)
    if np.any(magnitude[around] == 0):
        raise MeasurementError(f"|S21| is zero next to f0 = {f0:g} Hz")
    s21_f0_db = float(np.interp(np.log(f0), np.log(frequency[around]), 20.0 * np.log10(magnitude[around])))

    # Rounding in the interpolation can put the excess an ulp below zero
    # when the peak is a neighbour of f0, so it is clamped.
    peak = int(np.argmax(magnitude))
    excess = max(0.0, 20.0 * np.log10(magnitude[peak]) - s21_f0_db)
    return excess, float(frequency[peak]), s21_f0_db


def read_s(path):
    data = vectors(path, ["frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2"])
    frequency = np.real(data["frequency"])
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = data["S_1_1"]
    s[:, 0, 1] = data["S_1_2"]
    s[:, 1, 0] = data["S_2_1"]
    s[:, 1, 1] = data["S_2_2"]
    return frequency, s


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelna.stability")
    parser.add_argument("raw", help="raw file of an .sp analysis (S_1_1 ... S_2_2)")
    parser.add_argument("--f0", type=float, default=F0, help="band centre for peak_excess_db, Hz")
    args = parser.parse_args(argv)

    frequency, s = read_s(resolve(args.raw))
    if frequency.size < 2:
        raise MeasurementError("a stability sweep needs more than one frequency")
    result = stability(frequency, s)
    result["peak_excess_db"], result["peak_freq_hz"], _ = peak_excess(frequency, s[:, 1, 0], args.f0)
    names = ("k_min", "b1_min", "k_min_freq_hz", "peak_excess_db", "peak_freq_hz")
    return [figure(name, result[name]) for name in names]


if __name__ == "__main__":
    raise SystemExit(run_cli(main))
