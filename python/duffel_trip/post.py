"""Figures from the raw files that a bench deck leaves in $SIGNOFF_DIR."""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, rawfile


class PostError(ValueError):
    """A record that holds no answer to the bench's question."""


@dataclass
class Report:
    figures: dict[str, float] = field(default_factory=dict)
    notes: list[str] = field(default_factory=list)

    def add(self, name: str, value) -> None:
        if not math.isfinite(value):
            raise PostError(f"figure {name} is {value}")
        self.figures[name] = value

    def lines(self) -> list[str]:
        printed = []
        for name, value in self.figures.items():
            text = str(value) if isinstance(value, int) else f"{value:.6g}"
            printed.append(f"{name} = {text}")
        printed += [f"# {note}" for note in self.notes]
        return printed


def load(path: Path, names) -> dict[str, np.ndarray]:
    """Real vectors of the one plot in `path` whose scale is time."""
    plots = [plot for plot in rawfile.read(path) if plot.variables[0].lower() == "time"]
    if len(plots) != 1:
        raise PostError(f"{path}: expected one transient plot, found {len(plots)}")
    plot = plots[0]
    if plot.is_complex:
        raise PostError(f"{path}: transient plot holds complex data")
    if plot.points < 2:
        raise PostError(f"{path}: transient plot has {plot.points} points")
    if np.any(np.diff(plot.scale) < 0):
        raise PostError(f"{path}: time runs backwards")

    vectors = {}
    for name in names:
        try:
            vectors[name] = plot[name]
        except rawfile.RawFileError as error:
            raise PostError(f"{path}: {error}") from None
    return vectors


# bias start-up

BIASSTART_VECTORS = ("time", "vdd", "pd", "vr", "vref", "ibias", "ileg", "out")
BAND = 0.02
LEG_OFF = 1e-9


def bias_settled(wave) -> np.ndarray:
    """Samples at which V(VR), IBIAS and the start-up leg are all at rest."""
    vref = wave["vref"]
    ibias = wave["ibias"]
    final = ibias[-1]
    return (
        (np.abs(wave["vr"] - vref) <= BAND * np.abs(vref))
        & (np.abs(ibias - final) <= BAND * abs(final))
        & (np.abs(wave["ileg"]) < LEG_OFF)
    )


def ramp_start(t, vdd) -> float:
    """Time of the first sample above 1 % of the final supply."""
    final = vdd[-1]
    if final <= 0:
        raise PostError(f"final VDD is {final:.6g} V")
    return float(t[np.argmax(vdd > 0.01 * final)])


def release_time(t, pd) -> float:
    """Last falling crossing of PD through half its high level."""
    high = float(np.max(pd))
    if high <= 0:
        raise PostError("PD is never high")
    falls = measure.crossings(t, pd, high / 2, "fall")
    if len(falls) == 0:
        raise PostError("PD is never released")
    return float(falls[-1])


def biasstart(folder: Path) -> Report:
    report = Report()
    settle = {}
    for record in ("ramp", "pd"):
        wave = load(folder / f"biasstart_{record}.raw", BIASSTART_VECTORS)
        t = wave["time"]
        if record == "ramp":
            start = ramp_start(t, wave["vdd"])
            peak = 100 * np.max(wave["out"]) / wave["vdd"][-1]
        else:
            start = release_time(t, wave["pd"])

        # an unsettled record reports its own length, which fails any shorter limit
        time = measure.settle_time(t, bias_settled(wave), start)
        if math.isinf(time):
            time = float(t[-1] - start)
            report.notes.append(f"biasstart: not settled in the {record} record")
        settle[record] = time * 1e6

    report.add("ramp_us", settle["ramp"])
    report.add("pd_us", settle["pd"])
    report.add("settle_us", max(settle.values()))
    report.add("out_peak_pct", float(peak))
    return report


# function of the whole macro

FUNC_VECTORS = ("time", "inp", "inm", "out", "vdd")
OUT_LOW = 0.1
POWERED = 0.95


def input_phase(t, drive, crossing_times, when):
    """Whether INP is above INM at `when`, and whether it is rising.

    Each lobe of INP - INM between two crossings is split at its extreme:
    INP moves away from INM before it and back toward INM after it.
    """
    bounds = np.concatenate(([t[0]], crossing_times, [t[-1]]))
    lobe = int(np.clip(np.searchsorted(bounds, when, side="right") - 1, 0, len(bounds) - 2))
    inside = (t >= bounds[lobe]) & (t <= bounds[lobe + 1])
    extreme = int(np.argmax(np.abs(drive[inside])))
    above = drive[inside][extreme] > 0
    outward = when <= t[inside][extreme]
    return bool(above), bool(outward == above)


def func(folder: Path) -> Report:
    wave = load(folder / "func.raw", FUNC_VECTORS)
    t = wave["time"]
    out = wave["out"]
    drive = wave["inp"] - wave["inm"]
    supply = float(wave["vdd"][-1])
    if supply <= 0:
        raise PostError(f"final VDD is {supply:.6g} V")
    level = supply / 2

    # INP is counted once the supply is up, because the ramp kicks the pin through
    # its 1 MOhm source; OUT edges are counted over the whole record
    powered = int(np.argmax(wave["vdd"] >= POWERED * supply))
    crossings = measure.edges(t[powered:], drive[powered:], 0.0)
    input_rises = int(np.sum(crossings.senses > 0))
    input_falls = int(np.sum(crossings.senses < 0))
    if input_rises == 0 or input_falls == 0:
        raise PostError("INP does not cross INM both ways, so the stimulus is wrong")

    found = measure.edges(t, out, level)
    out_rises = int(np.sum(found.senses > 0))
    out_falls = int(np.sum(found.senses < 0))
    expected_senses = np.resize([1, -1], len(found.senses))

    failures = []
    if out_rises != input_rises:
        failures.append(f"{out_rises} rising OUT edges for {input_rises} INP rises")
    if out_falls != input_falls:
        failures.append(f"{out_falls} falling OUT edges for {input_falls} INP falls")
    if not np.array_equal(found.senses, expected_senses):
        failures.append("OUT edges do not alternate from a rising one")
    for when, sense in zip(found.times, found.senses):
        above, rising = input_phase(t, drive, crossings.times, when)
        if sense > 0 and not (above and rising):
            failures.append(f"OUT rises at {when * 1e6:.4g} us, not while INP rises above INM")
        if sense < 0 and (above or rising):
            failures.append(f"OUT falls at {when * 1e6:.4g} us, not while INP falls below INM")
    if out[powered] >= OUT_LOW * supply:
        failures.append("OUT is not low when the supply is up")
    if out[-1] >= OUT_LOW * supply:
        failures.append("OUT is not low at the end")

    report = Report()
    report.add("ok", 0 if failures else 1)
    report.add("edges", len(found.times))
    window = measure.thresholds(drive, out, level)
    if len(window.rise):
        report.add("vh_mv", float(np.mean(window.rise)) * 1e3)
    if len(window.fall):
        report.add("vl_mv", float(np.mean(window.fall)) * 1e3)
    report.notes += [f"func: {failure}" for failure in failures]
    return report


BENCHES = {"biasstart": biasstart, "func": func}


def main(argv=None) -> int:
    from . import modes, oscillator

    benches = {**BENCHES, **oscillator.BENCHES, **modes.BENCHES}
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: python -m duffel_trip.post {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"duffel_trip.post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        report = benches[bench](Path(folder))
    except ValueError as error:
        print(f"duffel_trip.post {bench}: {error}", file=sys.stderr)
        return 1

    for line in report.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
