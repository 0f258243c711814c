"""Curves of the datasheet, drawn from the raw files of one run at each corner."""

import functools
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from onelna import MeasurementError
from onelna.noisefig import noise_figure_db
from onelna.rawfile import RawFileError, vectors
from onelna.runs import RunError, bench_folder
from onelna.stability import b1, read_s, rollett_k

BAND = (6.905e9, 7.065e9)
NEAR_BAND = (6.0e9, 8.0e9)
SOURCE_OHM = 50.0
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green",
           "ff_hot": "tab:orange"}
DPI = 100
PD_HIGH_US = (21.0, 41.0)
PD_FALL_US = 41.0
STYLE = {"font.size": 8, "legend.fontsize": 7, "lines.linewidth": 1.0}


def _colour(corner):
    return COLOURS.get(corner, "tab:gray")


def _db(values):
    return 20 * np.log10(np.abs(values))


def _styled(draw):
    @functools.wraps(draw)
    def styled(*args, **kwargs):
        with matplotlib.rc_context(STYLE):
            return draw(*args, **kwargs)
    return styled


def _figure(panels, width=3.5):
    figure = Figure(figsize=(width * panels, 2.6), dpi=DPI)
    return figure, list(figure.subplots(1, panels, squeeze=False)[0])


def _save(figure, axes, path, outside=False):
    for axis in axes:
        axis.grid(True, which="major", linewidth=0.4, alpha=0.6)
    if outside:
        axes[0].legend(frameon=False, loc="center left", bbox_to_anchor=(1.0, 0.5))
    else:
        axes[0].legend(frameon=False, loc="best")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    return path


def _read(reader, *args):
    try:
        return reader(*args)
    except (RawFileError, MeasurementError) as error:
        raise RunError(str(error)) from error


def s_parameters(run, corner):
    return _read(read_s, bench_folder(run, "stab", corner) / "stab.raw")


@_styled
def s_band(run, corners, path):
    """S21, S11 and S22 from 6 to 8 GHz with the band shaded."""
    figure, axes = _figure(2)
    for corner in corners:
        frequency, s = s_parameters(run, corner)
        near = (frequency >= NEAR_BAND[0]) & (frequency <= NEAR_BAND[1])
        if np.count_nonzero(near) < 2:
            raise RunError(f"{corner}: the stab sweep holds no points from 6 to 8 GHz")
        ghz = frequency[near] / 1e9
        axes[0].plot(ghz, _db(s[near, 1, 0]), color=_colour(corner), label=corner)
        axes[1].plot(ghz, _db(s[near, 0, 0]), color=_colour(corner))
        axes[1].plot(ghz, _db(s[near, 1, 1]), color=_colour(corner), linestyle="--")
    for axis in axes:
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", zorder=0)
        axis.set_xlabel("frequency (GHz)")
    axes[0].set_ylabel("S21 (dB)")
    axes[1].set_ylabel("S11 solid, S22 dashed (dB)")
    return _save(figure, axes, path)


@_styled
def s_wide(run, corners, path):
    """S21 and S12, S11 and S22 from 10 MHz to 40 GHz."""
    figure, axes = _figure(2)
    for corner in corners:
        frequency, s = s_parameters(run, corner)
        ghz = frequency / 1e9
        axes[0].semilogx(ghz, _db(s[:, 1, 0]), color=_colour(corner), label=corner)
        axes[0].semilogx(ghz, _db(s[:, 0, 1]), color=_colour(corner), linestyle="--")
        axes[1].semilogx(ghz, _db(s[:, 0, 0]), color=_colour(corner))
        axes[1].semilogx(ghz, _db(s[:, 1, 1]), color=_colour(corner), linestyle="--")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
    axes[0].set_ylabel("S21 solid, S12 dashed (dB)")
    axes[1].set_ylabel("S11 solid, S22 dashed (dB)")
    return _save(figure, axes, path)


@_styled
def stability(run, corners, path):
    """Rollett K and B1 from 10 MHz to 40 GHz."""
    figure, axes = _figure(2)
    for corner in corners:
        frequency, s = s_parameters(run, corner)
        ghz = frequency / 1e9
        axes[0].loglog(ghz, rollett_k(s), color=_colour(corner), label=corner)
        axes[1].semilogx(ghz, b1(s), color=_colour(corner))
    axes[0].axhline(1.0, color="0.3", linewidth=0.8, linestyle=":")
    axes[1].axhline(0.0, color="0.3", linewidth=0.8, linestyle=":")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
    axes[0].set_ylabel("Rollett K")
    axes[1].set_ylabel("B1")
    return _save(figure, axes, path)


@_styled
def noise_band(run, corners, path):
    """NF over the band, referred to a 290 K source."""
    figure, axes = _figure(1, width=4.5)
    for corner in corners:
        data = _read(vectors, bench_folder(run, "noise", corner) / "noise.raw", ["frequency", "inoise_spectrum"])
        frequency = np.real(data["frequency"])
        inoise = np.real(data["inoise_spectrum"])
        nf = _read(noise_figure_db, inoise, SOURCE_OHM)
        axes[0].plot(frequency / 1e9, nf, color=_colour(corner), label=corner)
    axes[0].set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axes[0].xaxis.set_major_locator(MaxNLocator(5))
    axes[0].set_xlabel("frequency (GHz)")
    axes[0].set_ylabel("NF (dB)")
    return _save(figure, axes, path, outside=True)


@_styled
def startup(run, corners, path):
    """Core current from the supply ramp through pd high and low again, and the last edge close up."""
    figure, axes = _figure(2)
    for corner in corners:
        data = _read(vectors, bench_folder(run, "startup", corner) / "startup.raw", ["time", "icore"])
        time = np.real(data["time"]) * 1e6
        current = np.real(data["icore"]) * 1e3
        axes[0].plot(time, current, color=_colour(corner), label=corner)
        late = (time >= PD_FALL_US - 0.1) & (time <= PD_FALL_US + 1.0)
        axes[1].plot(time[late], current[late], color=_colour(corner))
    axes[0].axvspan(PD_HIGH_US[0], PD_HIGH_US[1], color="0.85", zorder=0)
    axes[0].text(sum(PD_HIGH_US) / 2, 0.5, "pd high", ha="center")
    for axis in axes:
        axis.set_xlabel("time (us)")
        axis.set_ylabel("core current (mA)")
    return _save(figure, axes, path)
