"""Mode pins: a code written while the macro runs, and a code taken during power-down."""

from __future__ import annotations

from typing import NamedTuple

import numpy as np

from . import measure
from .oscillator import supply_of
from .post import PostError, Report, load, release_time

CHANGE_VECTORS = ("time", "vdd", "inp", "inm", "out", "hys0", "hys1", "phase")
AFTER_PD_VECTORS = ("time", "vdd", "inp", "inm", "out", "pd", "hys0", "hys1", "phase")

# Thresholds are read 2 us before OUT switches, as in the hyst deck, because the
# flip kicks INP by several mV through the pair's C_gd and the 1 MOhm source.
READ_LAG = 2e-6

OUT_LOW = 0.1
OUT_HIGH = 0.9
UPSET_PCT = 10
SHIFT_MV = 2
HIGH_BEFORE_PD = 10e-6

# hys_change phases
READ_BEFORE = 1
WRITES_LOW = 2
WRITES_HIGH = 4
READ_AFTER = 5

# hys_after_pd phases
RUNNING = 1
POWER_DOWN = 2
RELEASED = 3
READ = 4


class Window(NamedTuple):
    vh: float
    vl: float


class NoWindow(Exception):
    """OUT did not switch exactly once each way during a read."""


def span(t, phase, number) -> tuple[float, float]:
    """First and last time at which the phase marker reads `number`."""
    inside = np.flatnonzero(np.round(phase) == number)
    if len(inside) < 2:
        raise PostError(f"the record has no phase {number}")
    if np.any(np.diff(inside) != 1):
        raise PostError(f"phase {number} comes more than once")
    return float(t[inside[0]]), float(t[inside[-1]])


def window(t, drive, out, level, start, stop) -> Window:
    """V_H and V_L from the one rising and one falling OUT edge between start and stop."""
    inside = (t >= start) & (t <= stop)
    found = measure.edges(t[inside], out[inside], level)
    rises = found.times[found.senses > 0]
    falls = found.times[found.senses < 0]
    if len(rises) != 1 or len(falls) != 1:
        raise NoWindow(f"{len(rises)} rising and {len(falls)} falling OUT edges "
                       f"from {start * 1e6:.6g} to {stop * 1e6:.6g} us")
    vh = np.interp(rises[0] - READ_LAG, t, drive)
    vl = np.interp(falls[0] - READ_LAG, t, drive)
    return Window(float(vh), float(vl))


def pin_edges(t, pin, level) -> np.ndarray:
    return measure.edges(t, pin, level).times


def run_waves(path, vectors):
    """The run's waves with time, OUT, phase, supply, half supply and INP - INM."""
    wave = load(path, vectors)
    supply = supply_of(wave)
    return wave, wave["time"], wave["out"], wave["phase"], supply, supply / 2, wave["inp"] - wave["inm"]


def hys_change(folder) -> Report:
    wave, t, out, phase, supply, level, drive = run_waves(folder / "hys_change.raw", CHANGE_VECTORS)

    reads = {number: span(t, phase, number) for number in (READ_BEFORE, READ_AFTER)}
    writes = {number: span(t, phase, number) for number in (WRITES_LOW, WRITES_HIGH)}

    # every pin edge lies in a write phase, both pins move in each, and the
    # second read sees the pins at code 3
    for name in ("hys0", "hys1"):
        edges = pin_edges(t, wave[name], level)
        for start, stop in writes.values():
            if not np.any((edges > start) & (edges < stop)):
                raise PostError(f"{name.upper()} is not written from {start * 1e6:.6g} to {stop * 1e6:.6g} us")
        outside = [when for when in edges if not any(start < when < stop for start, stop in writes.values())]
        if outside:
            raise PostError(f"{name.upper()} moves at {outside[0] * 1e6:.6g} us, outside the write phases")
        pins = wave[name][(t >= reads[READ_AFTER][0]) & (t <= reads[READ_AFTER][1])]
        if np.min(pins) < OUT_HIGH * supply:
            raise PostError(f"{name.upper()} is not high during the second read")

    report = Report()
    failures = []

    low = (t >= writes[WRITES_LOW][0]) & (t <= writes[WRITES_LOW][1])
    high = (t >= writes[WRITES_HIGH][0]) & (t <= writes[WRITES_HIGH][1])
    rise_pct = 100 * float(np.max(out[low])) / supply
    fall_pct = 100 * (supply - float(np.min(out[high]))) / supply
    upset = max(rise_pct, fall_pct)
    report.add("upset_pct", upset)
    if upset >= UPSET_PCT:
        failures.append(f"OUT moved by {upset:.4g} % of VDD during the writes")

    windows = {}
    for number, name in ((READ_BEFORE, "before"), (READ_AFTER, "after")):
        try:
            found = window(t, drive, out, level, *reads[number])
        except NoWindow as error:
            failures.append(f"read {name} the writes: {error}")
            continue
        windows[name] = found
        report.add(f"vh_{name}_mv", found.vh * 1e3)
        report.add(f"vl_{name}_mv", found.vl * 1e3)

    if len(windows) == 2:
        before, after = windows["before"], windows["after"]
        shift = 1e3 * max(abs(after.vh - before.vh), abs(after.vl - before.vl))
        report.add("shift_mv", shift)
        if shift > SHIFT_MV:
            failures.append(f"the window moved by {shift:.4g} mV before any power-down")

    report.figures = {"ok": 0 if failures else 1, **report.figures}
    report.notes += [f"hys_change: {failure}" for failure in failures]
    return report


def hys_after_pd(folder) -> Report:
    wave, t, out, phase, supply, level, drive = run_waves(folder / "hys_after_pd.raw", AFTER_PD_VECTORS)

    asserted = measure.crossings(t, wave["pd"], level, "rise")
    release = release_time(t, wave["pd"])
    if len(asserted) != 1 or asserted[0] > release:
        raise PostError(f"PD rises {len(asserted)} times, expected once before its release")
    read_start, read_stop = span(t, phase, READ)
    if read_start < release:
        raise PostError("the window read starts before PD is released")

    # the code is whatever the pins read at the end; they may move during PD alone
    code = 0
    for weight, name in ((1, "hys0"), (2, "hys1")):
        edges = pin_edges(t, wave[name], level)
        if np.any((edges < asserted[0]) | (edges > release)):
            raise PostError(f"{name.upper()} moves outside power-down")
        if wave[name][-1] > level:
            code += weight

    report = Report()
    report.add("code", code)
    failures = []

    before = (t >= asserted[0] - HIGH_BEFORE_PD) & (t < asserted[0])
    if np.min(out[before]) < OUT_HIGH * supply:
        failures.append("OUT was not high before PD")

    waking = (t >= release) & (t <= read_start)
    peak = 100 * float(np.max(out[waking])) / supply
    report.add("release_peak_pct", peak)
    if peak >= 100 * OUT_LOW:
        failures.append(f"OUT rose to {peak:.4g} % of VDD after the release")

    try:
        found = window(t, drive, out, level, read_start, read_stop)
    except NoWindow as error:
        failures.append(f"window read: {error}")
    else:
        report.add("vh_mv", found.vh * 1e3)
        report.add("vl_mv", found.vl * 1e3)

    # a window that follows a wrong release is not the code's window
    width = 0.0
    if not failures:
        width = (found.vh - found.vl) * 1e3
    report.add("width_mv", width)
    report.notes += [f"hys_after_pd: {failure}" for failure in failures]
    return report


BENCHES = {"hys_change": hys_change, "hys_after_pd": hys_after_pd}
