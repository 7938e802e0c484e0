"""Period, duty cycle and first edge of the C-to-F oscillator from its records."""

from __future__ import annotations

from typing import NamedTuple

import numpy as np

from . import measure
from .post import PostError, Report, load, release_time

OSC_VECTORS = ("time", "cs", "fout", "vdd", "pd", "i(vdd)")
PERIOD_VECTORS = ("time", "fout", "vdd", "pd")
CSCAP_VECTORS = ("time", "cs", "fout", "vdd", "i(vcs)")
LINEARITY_PF = (5, 22, 47, 100)
RATIO_PF = (10, 100)
FULL_SCALE_PF = 100
PD_HOLD = 1e-3
PD_AVERAGE = 200e-6
CHATTER = 0.5


class Cycles(NamedTuple):
    first_edge: float
    periods: np.ndarray
    highs: np.ndarray
    start: float
    stop: float
    rises: np.ndarray
    falls: np.ndarray


def cycles(t, fout, pd, level) -> Cycles:
    """Whole periods of FOUT after its first one, from PD release.

    The first period is left out, because the first ramp runs at a higher
    current and overshoots V_H further. Each period runs from one rising edge
    to the next; its high time is from that rising edge to the falling edge
    between them.
    """
    release = release_time(t, pd)
    later = t > release
    found = measure.edges(t[later], fout[later], level)
    rises = found.times[found.senses > 0]
    falls = found.times[found.senses < 0]
    if len(rises) == 0:
        return Cycles(float("nan"), np.array([]), np.array([]), float("nan"), float("nan"), rises, falls)

    periods, highs = [], []
    counted = rises[1:]
    for start, stop in zip(counted[:-1], counted[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise PostError(f"{len(inside)} falling edges between rises at {start * 1e6:.4g} and {stop * 1e6:.4g} us")
        periods.append(stop - start)
        highs.append(inside[0] - start)
    if periods and min(periods) < CHATTER * float(np.median(periods)):
        raise PostError(f"a period of {min(periods) * 1e6:.4g} us against a median of "
                        f"{float(np.median(periods)) * 1e6:.4g} us: FOUT chatters")
    start = float(counted[0]) if len(counted) else float("nan")
    return Cycles(float(rises[0] - release), np.array(periods), np.array(highs), start, float(rises[-1]), rises, falls)


def ramps(t, cs, found: Cycles):
    """CS swing, and the slopes of its rising and falling ramps, over the whole periods.

    Each slope is fitted to the middle half of its ramp, away from the turns.
    """
    swings, up, down = [], [], []
    for start, stop in zip(found.rises[1:-1], found.rises[2:]):
        fall = found.falls[(found.falls > start) & (found.falls < stop)][0]
        inside = (t >= start) & (t <= stop)
        swings.append(float(np.max(cs[inside]) - np.min(cs[inside])))
        for begin, end, slopes in ((start, fall, down), (fall, stop, up)):
            quarter = (end - begin) / 4
            middle = (t > begin + quarter) & (t < end - quarter)
            if np.sum(middle) < 3:
                raise PostError(f"too few samples on the ramp from {begin * 1e6:.4g} us")
            slopes.append(float(np.polyfit(t[middle], cs[middle], 1)[0]))
    return float(np.mean(swings)), float(np.mean(up)), float(np.mean(down))


def mean_over(t, y, start, stop) -> float:
    """Time average of y from start to stop."""
    if not stop > start:
        raise PostError(f"empty interval {start:.6g} to {stop:.6g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, y)
    return float(np.trapezoid(values, times) / (stop - start))


def supply_of(wave) -> float:
    supply = float(wave["vdd"][-1])
    if supply <= 0:
        raise PostError(f"final VDD is {supply:.6g} V")
    return supply


def mean_period(path) -> float:
    """Mean whole period of FOUT in one record; fails unless there is one."""
    wave = load(path, PERIOD_VECTORS)
    found = cycles(wave["time"], wave["fout"], wave["pd"], supply_of(wave) / 2)
    if len(found.periods) == 0:
        raise PostError(f"{path}: no whole period of FOUT after the first one")
    return float(np.mean(found.periods))


def read_back(periods: dict) -> dict:
    """Capacitance read from each period by the line through the two end points."""
    low, high = min(periods), max(periods)
    slope = (periods[high] - periods[low]) / (high - low)
    if not slope > 0:
        raise PostError(f"the period does not grow from {low} to {high} pF")
    return {capacitance: low + (period - periods[low]) / slope for capacitance, period in periods.items()}


def osc(folder) -> Report:
    wave = load(folder / "osc.raw", OSC_VECTORS)
    t = wave["time"]
    found = cycles(t, wave["fout"], wave["pd"], supply_of(wave) / 2)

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
        swing, up, down = ramps(t, wave["cs"], found)
        report.add("swing_mv", swing * 1e3)
        report.add("rate_up_mv_us", up * 1e-3)
        report.add("rate_down_mv_us", -down * 1e-3)
    else:
        report.notes.append("osc: no whole period after the first one")
    return report


def linearity(folder) -> Report:
    periods = {capacitance: mean_period(folder / f"linearity_{capacitance}.raw") for capacitance in LINEARITY_PF}
    read = read_back(periods)

    report = Report()
    for capacitance in LINEARITY_PF:
        report.add(f"t{capacitance}_us", periods[capacitance] * 1e6)
    errors = []
    for capacitance in LINEARITY_PF[1:-1]:
        report.add(f"c{capacitance}_pf", read[capacitance])
        errors.append(abs(read[capacitance] - capacitance))
    report.add("err_pct", 100 * max(errors) / FULL_SCALE_PF)
    return report


def ratio(folder) -> Report:
    small, large = RATIO_PF
    periods = {capacitance: mean_period(folder / f"ratio_{capacitance}.raw") for capacitance in RATIO_PF}
    report = Report()
    report.add(f"t{small}_us", periods[small] * 1e6)
    report.add(f"t{large}_us", periods[large] * 1e6)
    report.add("ratio", periods[large] / periods[small])
    return report


def cfpd(folder) -> Report:
    wave = load(folder / "cfpd.raw", OSC_VECTORS)
    t = wave["time"]
    supply = supply_of(wave)
    release = release_time(t, wave["pd"])
    rises = measure.crossings(t, wave["pd"], supply / 2, "rise")
    if len(rises) != 1 or rises[0] < release:
        raise PostError(f"PD rises {len(rises)} times, expected once after its release")
    start = float(rises[0])
    stop = start + PD_HOLD
    if t[-1] < stop:
        raise PostError(f"record ends {(stop - t[-1]) * 1e6:.4g} us short of 1 ms of power-down")
    if np.any(wave["fout"][t >= start + 1e-6] > 0.1 * supply):
        raise PostError("FOUT is not held low during power-down")

    report = Report()
    report.add("ipd_na", -1e9 * mean_over(t, wave["i(vdd)"], stop - PD_AVERAGE, stop))
    drift = np.interp(stop, t, wave["cs"]) - np.interp(start, t, wave["cs"])
    report.add("cs_drift_mv", 1e3 * abs(float(drift)))
    return report


def cscap(folder) -> Report:
    """Capacitance on CS from the current of the source that drives it.

    On the ramps the current into CS is I_pump + C dV/dt, so C is the slope of
    that current against dV/dt over the samples of both ramps.
    """
    wave = load(folder / "cscap.raw", CSCAP_VECTORS)
    t = wave["time"]
    supply = supply_of(wave)
    if np.max(wave["fout"]) > 0.1 * supply:
        raise PostError("FOUT rose, so the pump was not steered into CS throughout")
    rate = np.gradient(wave["cs"], t)
    on_ramp = np.abs(rate) > 0.5 * np.max(np.abs(rate))
    if np.sum(rate[on_ramp] > 0) < 10 or np.sum(rate[on_ramp] < 0) < 10:
        raise PostError("CS is not ramped both up and down")
    current = -wave["i(vcs)"][on_ramp]
    capacitance = np.polyfit(rate[on_ramp], current, 1)[0]

    report = Report()
    report.add("cs_pf", float(capacitance) * 1e12)
    return report


BENCHES = {"osc": osc, "linearity": linearity, "ratio": ratio, "cfpd": cfpd, "cscap": cscap}
