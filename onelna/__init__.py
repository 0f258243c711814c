"""Measurements for the onelna benches, run as post steps of signoff."""

import math
import os
import sys


class MeasurementError(Exception):
    """A measurement that cannot give an honest number."""


def resolve(path):
    """Resolve a relative file name against the run folder when signoff sets one."""
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not os.path.isabs(path):
        return os.path.join(run_folder, path)
    return path


def figure(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number ({value})")
    return f"{name} = {value:.10g}"


def bounds_text(minimum, maximum, unit=""):
    """'>= 11 dB', '<= 4 dB' or both joined by 'and', as the limits tables print them."""
    unit = f" {unit}" if unit else ""
    parts = []
    if minimum is not None:
        parts.append(f">= {minimum:g}{unit}")
    if maximum is not None:
        parts.append(f"<= {maximum:g}{unit}")
    return " and ".join(parts)


def run_cli(main, argv=None):
    """Run a CLI body, turning every measurement or file problem into exit status 1."""
    from onelna.rawfile import RawFileError

    try:
        lines = main(argv)
    except (MeasurementError, RawFileError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
