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


def band_figures(frequency, inoise, rs, low, high):
    """Worst NF in [low, high] and NF at the point nearest the band centre."""
    frequency = np.asarray(frequency, dtype=float)
    if high <= low:
        raise MeasurementError(f"band {low} to {high} Hz is empty")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(
            f"{np.count_nonzero(inside)} noise point(s) within {low:g} to {high:g} Hz, need 2 or more"
        )
    nf = noise_figure_db(np.asarray(inoise, dtype=float)[inside], rs)
    band = frequency[inside]
    centre = 0.5 * (low + high)
    return {"nf_db": float(np.max(nf)), "nf_mid_db": float(nf[np.argmin(np.abs(band - centre))])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelna.noisefig")
    parser.add_argument("raw", help="raw file holding frequency and inoise_spectrum")
    parser.add_argument("--rs", type=float, required=True, help="source resistance, ohm")
    parser.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"))
    args = parser.parse_args(argv)

    data = vectors(resolve(args.raw), ["frequency", "inoise_spectrum"])
    frequency = np.real(data["frequency"])
    inoise = data["inoise_spectrum"]
    if np.iscomplexobj(inoise):
        if np.any(np.imag(inoise) != 0):
            raise MeasurementError("inoise_spectrum is complex, expected a real density")
        inoise = np.real(inoise)
    result = band_figures(frequency, inoise, args.rs, *args.band)
    return [figure("nf_db", result["nf_db"]), figure("nf_mid_db", result["nf_mid_db"])]


if __name__ == "__main__":
    raise SystemExit(run_cli(main))
