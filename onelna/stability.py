"""Rollett K and B1 of a two-port from its complex S-parameters."""

import argparse

import numpy as np
import skrf

from onelna import MeasurementError, figure, resolve, run_cli
from onelna.rawfile import vectors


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
    args = parser.parse_args(argv)

    frequency, s = read_s(resolve(args.raw))
    if frequency.size < 2:
        raise MeasurementError("a stability sweep needs more than one frequency")
    result = stability(frequency, s)
    return [figure(name, result[name]) for name in ("k_min", "b1_min", "k_min_freq_hz")]


if __name__ == "__main__":
    raise SystemExit(run_cli(main))
