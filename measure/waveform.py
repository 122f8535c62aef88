"""Reading ngspice wrdata files and fitting tones to them."""

import math
import warnings
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that can't be made from what the simulation wrote."""


def read_wrdata(path, columns):
    """Read a wrdata file into {name: array}, with 'time' first.

    ngspice writes a time column before every vector, so a file of n vectors
    has 2n columns; names are given in the order of the wrdata command.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the simulation wrote no waveform")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: expected {2 * len(columns)} columns and several rows, found {data.shape[1]} by {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    # ngspice now and then writes a breakpoint twice; the later row stands
    repeated = np.diff(data[:, 0]) == 0
    data = data[np.append(~repeated, True)]
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    found = {"time": time}
    for index, name in enumerate(columns):
        found[name] = data[:, 2 * index + 1]
    return found


def uniform(time, signal, start, stop, points):
    """Resample a waveform from start to stop on equal steps that leave out stop itself."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the waveform's {time[0]:g} to {time[-1]:g} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 8:
        raise MeasureError(f"window {start:g} to {stop:g} s holds only {inside} simulated points")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, signal)


def tone_phasors(time, signal, frequencies, start, stop, points=4096):
    """Complex amplitude of each tone, and the mean, by least squares.

    The tones need not be orthogonal over the window, so a half window of a
    periodic multi-tone is fitted as well as a whole one.
    """
    grid, values = uniform(time, signal, start, stop, points)
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * grid), np.sin(2 * math.pi * frequency * grid)]
    matrix = np.stack(columns, axis=1)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the window is too short to tell the tones apart")
    phasors = solution[1::2] - 1j * solution[2::2]
    return solution[0], phasors
