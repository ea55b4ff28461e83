"""Waveform tables written by ngspice."""

import numpy as np


class WaveformError(ValueError):
    """A waveform file is missing, empty or garbled."""


def read_wrdata(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name (as ngspice printed it, for example
    ``v(xdut.q)``) to a numpy array. The scale is under ``time`` or ``frequency``.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    if not header or not rows:
        raise WaveformError(f"{path} holds no table")

    # refuse ragged or non-numeric rows
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path} has rows of the wrong width")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} has a non-numeric entry") from error
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} has a non-finite entry")

    return {name.lower(): table[:, column] for column, name in enumerate(header)}


def column(waves, name, source="the table"):
    """One vector of a table read by read_wrdata, or a WaveformError naming its source."""
    if name not in waves:
        raise WaveformError(f"{source} has no column {name}")
    return waves[name]


def value_at(time, wave, when):
    """Linear interpolation of a waveform at one time, inside its span."""
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"time {when:g} s lies outside the waveform")
    return float(np.interp(when, time, wave))


def print_figure(name, value):
    """Print a figure in the form that the sign-off reads."""
    print(f"{name} = {value:.6g}")
