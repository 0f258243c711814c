"""Noise figure from the input-referred noise density of an ngspice .noise run."""

import argparse

import numpy as np

from onelna import MeasurementError, figure, resolve, run_cli
from onelna.rawfile import vectors

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(inoise, rs):
    """F = 1 + inoise^2 / (4 k T0 Rs), with inoise in V/sqrt(Hz) at the source."""
    inoise = np.asarray(inoise, dtype=float)
    if rs <= 0:
        raise MeasurementError(f"source resistance must be positive, got {rs}")
    if not np.all(np.isfinite(inoise)):
        raise MeasurementError("input noise holds NaN or infinity")
    if np.any(inoise < 0):
        raise MeasurementError("negative input noise density")
    return 1.0 + inoise**2 / (4.0 * BOLTZMANN * T0 * rs)


def noise_figure_db(inoise, rs):
    return 10.0 * np.log10(noise_factor(inoise, rs))


def band_mask(frequency, low, high):
    """The points of FREQUENCY within [low, high], at least two of them."""
    if high <= low:
        raise MeasurementError(f"band {low} to {high} Hz is empty")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(
            f"{np.count_nonzero(inside)} noise point(s) within {low:g} to {high:g} Hz, need 2 or more"
        )
    return inside


def band_figures(frequency, inoise, rs, low, high):
    """Worst NF in [low, high] and NF at the point nearest the band centre."""
    frequency = np.asarray(frequency, dtype=float)
    inside = band_mask(frequency, low, high)
    nf = noise_figure_db(np.asarray(inoise, dtype=float)[inside], rs)
    band = frequency[inside]
    centre = 0.5 * (low + high)
    return {"nf_db": float(np.max(nf)), "nf_mid_db": float(nf[np.argmin(np.abs(band - centre))])}


def band_cost(frequency, inoise, reference, rs, low, high):
    """Largest NF rise in [low, high] of INOISE over REFERENCE, at the same frequencies."""
    inside = band_mask(np.asarray(frequency, dtype=float), low, high)
    rise = noise_figure_db(np.asarray(inoise)[inside], rs) - noise_figure_db(np.asarray(reference)[inside], rs)
    return float(np.max(rise))


def read_density(path):
    data = vectors(resolve(path), ["frequency", "inoise_spectrum"])
    inoise = data["inoise_spectrum"]
    if np.iscomplexobj(inoise):
        if np.any(np.imag(inoise) != 0):
            raise MeasurementError(f"{path}: inoise_spectrum is complex, expected a real density")
        inoise = np.real(inoise)
    return np.real(data["frequency"]), inoise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelna.noisefig")
    parser.add_argument("raw", help="raw file holding frequency and inoise_spectrum")
    parser.add_argument("--rs", type=float, required=True, help="source resistance, ohm")
    parser.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"))
    parser.add_argument("--reference", help="the same for a reference circuit, for nf_cost_db")
    args = parser.parse_args(argv)

    frequency, inoise = read_density(args.raw)
    result = band_figures(frequency, inoise, args.rs, *args.band)
    lines = [figure("nf_db", result["nf_db"]), figure("nf_mid_db", result["nf_mid_db"])]
    if args.reference:
        reference_frequency, reference = read_density(args.reference)
        if reference_frequency.shape != frequency.shape or np.any(reference_frequency != frequency):
            raise MeasurementError(f"{args.reference} is not on the frequencies of {args.raw}")
        lines.append(figure("nf_cost_db", band_cost(frequency, inoise, reference, args.rs, *args.band)))
    return lines


if __name__ == "__main__":
    raise SystemExit(run_cli(main))
