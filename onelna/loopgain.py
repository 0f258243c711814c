"""Phase margin, unity-gain frequency and DC gain of a return ratio T(f)."""

import argparse

import numpy as np

from onelna import MeasurementError, figure, resolve, run_cli
from onelna.rawfile import vectors

# T at the lowest frequency must lie within this angle of 0 degrees. Positive
# feedback or a bench with the loop closed the wrong way is far outside it.
DC_PHASE_LIMIT_DEG = 30.0


def margins(frequency, loop_gain):
    """Return pm_deg, ugf_hz and dc_gain_db of a negative-feedback return ratio."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape:
        raise MeasurementError("frequency and loop gain differ in shape")
    if frequency.size < 2:
        raise MeasurementError("a loop gain sweep needs more than one frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise MeasurementError("loop gain or frequency holds NaN or infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")

    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > DC_PHASE_LIMIT_DEG:
        raise MeasurementError(
            f"loop gain phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, not near 0: "
            "positive feedback or a broken bench"
        )
    if magnitude[0] <= 1:
        raise MeasurementError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, it never crosses 1")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError(f"|T| stays above 1 up to {frequency[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1

    # Unity crossing by interpolation in log |T| against log f
    log_f = np.log(frequency[[lower, upper]])
    log_m = np.log(magnitude[[lower, upper]])
    fraction = (0.0 - log_m[0]) / (log_m[1] - log_m[0])
    ugf = float(np.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))
    phase_at_ugf = phase[lower] + fraction * (phase[upper] - phase[lower])

    return {
        "pm_deg": 180.0 + phase_at_ugf,
        "ugf_hz": ugf,
        "dc_gain_db": float(20.0 * np.log10(magnitude[0])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelna.loopgain")
    parser.add_argument("raw", help="raw file of an .ac run holding frequency and loop_gain")
    args = parser.parse_args(argv)

    data = vectors(resolve(args.raw), ["frequency", "loop_gain"])
    if not np.iscomplexobj(data["loop_gain"]):
        raise MeasurementError("loop_gain is real, expected the complex return ratio of an .ac run")
    result = margins(np.real(data["frequency"]), data["loop_gain"])
    return [figure(name, result[name]) for name in ("pm_deg", "ugf_hz", "dc_gain_db")]


if __name__ == "__main__":
    raise SystemExit(run_cli(main))
