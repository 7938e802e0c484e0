"""Period, duty cycle and first edge of the C-to-F oscillator from its records."""

from __future__ import annotations

from typing import NamedTuple

import numpy as np

from . import measure
from .post import PostError, Report, load, release_time

OSC_VECTORS = ("time", "cs", "fout", "vdd", "pd", "i(vdd)")


class Cycles(NamedTuple):
    first_edge: float
    periods: np.ndarray
    highs: np.ndarray
    start: float
    stop: float


def cycles(t, fout, pd, level) -> Cycles:
    """Whole periods of FOUT from its first rising edge after PD release.

    Each period runs from one rising edge to the next; its high time is from
    that rising edge to the falling edge between them.
    """
    release = release_time(t, pd)
    later = t > release
    found = measure.edges(t[later], fout[later], level)
    rises = found.times[found.senses > 0]
    falls = found.times[found.senses < 0]
    if len(rises) == 0:
        return Cycles(float("nan"), np.array([]), np.array([]), float("nan"), float("nan"))

    periods, highs = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise PostError(f"{len(inside)} falling edges between rises at {start * 1e6:.4g} and {stop * 1e6:.4g} us")
        periods.append(stop - start)
        highs.append(inside[0] - start)
    return Cycles(float(rises[0] - release), np.array(periods), np.array(highs), float(rises[0]), float(rises[-1]))


def mean_over(t, y, start, stop) -> float:
    """Time average of y from start to stop."""
    if not stop > start:
        raise PostError(f"empty interval {start:.6g} to {stop:.6g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, y)
    return float(np.trapezoid(values, times) / (stop - start))


def osc(folder) -> Report:
    wave = load(folder / "osc.raw", OSC_VECTORS)
    t = wave["time"]
    supply = float(wave["vdd"][-1])
    if supply <= 0:
        raise PostError(f"final VDD is {supply:.6g} V")
    found = cycles(t, wave["fout"], wave["pd"], supply / 2)

    report = Report()
    report.add("periods", len(found.periods))
    if np.isfinite(found.first_edge):
        report.add("first_edge_us", found.first_edge * 1e6)
    else:
        report.notes.append("osc: FOUT never rose after PD release")
    if len(found.periods):
        period = float(np.mean(found.periods))
        report.add("period_us", period * 1e6)
        report.add("duty_pct", 100 * float(np.sum(found.highs) / np.sum(found.periods)))
        report.add("idd_na", -1e9 * mean_over(t, wave["i(vdd)"], found.start, found.stop))
    else:
        report.notes.append("osc: no whole period after the first rising edge")
    return report


BENCHES = {"osc": osc}
