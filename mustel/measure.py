"""Waveform measurements shared by the benches."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if time.size < 3:
        raise MeasurementError("waveform has fewer than three points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated. edge is 'rise' or 'fall'."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start=None, stop=None, least_cycles=3):
    """Mean frequency in Hz from the rising crossings between start and stop."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < least_cycles + 1:
        raise MeasurementError(f"{edges.size} rising edges, at least {least_cycles + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])
