"""Crossings, thresholds, delays and settling on sampled waveforms."""

from __future__ import annotations

import math
from typing import NamedTuple

import numpy as np

# a number as ngspice prints it, without a unit suffix
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """A measurement that the waveform does not support."""


class Edges(NamedTuple):
    times: np.ndarray
    senses: np.ndarray


class Thresholds(NamedTuple):
    rise: np.ndarray
    fall: np.ndarray


class Delays(NamedTuple):
    rise: list[float]
    fall: list[float]


_SENSES = {"rise": 1, "fall": -1, "both": 0}


def _pair(first, second, names):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise MeasureError(f"{names} must be 1-D arrays of one length, got {first.shape} and {second.shape}")
    if not (np.isfinite(first).all() and np.isfinite(second).all()):
        raise MeasureError(f"{names} hold a value that is not finite")
    return first, second


def _edge_samples(y, level):
    """Sample index before each crossing of `level`, and its sense (+1, -1).

    A sample exactly at the level counts as above it, so a waveform that
    touches the level and turns back makes one rising and one falling edge.
    """
    above = y >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    senses = np.where(above[change + 1], 1, -1)
    return change, senses


def _fraction(y, index, level):
    return (level - y[index]) / (y[index + 1] - y[index])


def edges(t, y, level) -> Edges:
    """Every crossing of `level`, linearly interpolated, with its sense (+1 rising)."""
    t, y = _pair(t, y, "t and y")
    index, senses = _edge_samples(y, level)
    times = t[index] + _fraction(y, index, level) * (t[index + 1] - t[index])
    return Edges(times, senses)


def crossings(t, y, level, direction="both") -> np.ndarray:
    """Times at which `y` crosses `level`, linearly interpolated.

    `direction` is 'rise', 'fall' or 'both'.
    """
    if direction not in _SENSES:
        raise MeasureError(f"direction must be 'rise', 'fall' or 'both', not {direction!r}")
    found = edges(t, y, level)
    if direction == "both":
        return found.times
    return found.times[found.senses == _SENSES[direction]]


def thresholds(x, out, level) -> Thresholds:
    """Value of the swept input `x` at each rising and each falling crossing of `out`.

    Both are sampled together, so interpolating between the two samples
    around a crossing is interpolating in time. The order of the edges in
    the record does not matter. For a non-inverting comparator the mean of
    `rise` is V_H and the mean of `fall` is V_L.
    """
    x, out = _pair(x, out, "x and out")
    index, senses = _edge_samples(out, level)
    values = x[index] + _fraction(out, index, level) * (x[index + 1] - x[index])
    return Thresholds(values[senses > 0], values[senses < 0])


def step_delays(t, stimulus, out, stimulus_level, out_level) -> Delays:
    """Delay from each stimulus edge to the first OUT edge of the same sense.

    The OUT edge must come before the next stimulus edge (or the end of the
    record). When it does not, MeasureError is raised, naming the stimulus
    edge, because a missing response is a failed measurement, never a delay.
    """
    t, stimulus = _pair(t, stimulus, "t and stimulus")
    t, out = _pair(t, out, "t and out")
    steps = edges(t, stimulus, stimulus_level)
    responses = edges(t, out, out_level)
    if len(steps.times) == 0:
        raise MeasureError("the stimulus never crosses its level")

    delays = Delays([], [])
    window_ends = np.append(steps.times[1:], np.inf)
    for start, sense, end in zip(steps.times, steps.senses, window_ends):
        match = (responses.senses == sense) & (responses.times >= start) & (responses.times < end)
        if not match.any():
            name = "rising" if sense > 0 else "falling"
            raise MeasureError(f"no {name} OUT edge after the {name} stimulus edge at t = {start:.6g} s")
        delay = float(responses.times[match][0] - start)
        (delays.rise if sense > 0 else delays.fall).append(delay)
    return delays


def settle_time(t, ok_mask, t0) -> float:
    """Time from `t0` until `ok_mask` holds at every later sample.

    The settled instant is the first sample of the final run of good
    samples, or `t0` if no bad sample lies in or just before the span from
    `t0` on. Returns math.inf when the last sample is not good, so that no
    limit can pass.
    """
    t = np.asarray(t, dtype=float)
    ok = np.asarray(ok_mask, dtype=bool)
    if t.ndim != 1 or ok.shape != t.shape or len(t) == 0:
        raise MeasureError("t and ok_mask must be non-empty 1-D arrays of one length")
    if t0 > t[-1]:
        raise MeasureError(f"t0 = {t0:.6g} s is after the end of the record")
    if not ok[-1]:
        return math.inf

    # a bad sample just before t0 still leaves the waveform unknown up to the next sample
    bad = np.flatnonzero(~ok[:-1] & (t[1:] > t0))
    if len(bad) == 0:
        return 0.0
    return float(t[bad[-1] + 1] - t0)
