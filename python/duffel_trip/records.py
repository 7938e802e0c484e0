"""Records too long for CI, on the model, and the PD and wake waveform of the transistors."""

from __future__ import annotations

import argparse
import csv
import math
import re
import shlex
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, post, rawfile
from .model import fold

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "records/duffel_trip_records.toml"
WRAPPER = Path("spice/duffel_trip_model.spice")
CORNER = "tt"

# noise of the chatter record
NOISE_FILE = Path("build/records/chatter_noise.spice")
NOISE_SEED = 1
NOISE_STEP = 10e-6
NOISE_LEVELS_MV = (3, 7, 10, 15)
PWL_PAIRS_PER_LINE = 6

# cycling record
EDGE_EARLY = 2e-6
EDGE_LATE = 20e-6
DECK_AGREEMENT = 0.01

# PD and wake waveform
WAVEFORM_POINTS = 300
SETTLE_BAND = 0.02
AVERAGE_SPAN = 10e-6
PD_SPAN = 50e-6
END_SPAN = 20e-6
GUARD = 1e-6
PD_LEVELS_NA = (10, 1)

SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                  "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
TRAN_LINE = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
LEAVES = ("dt_bias", "dt_core")


class RecordError(ValueError):
    """A run or a record that gives no trustworthy answer."""


# seeded noise

def unit_noise(seed: int, count: int) -> np.ndarray:
    """Gaussian samples scaled to a mean of exactly 0 and an rms of exactly 1."""
    if count < 2:
        raise RecordError(f"{count} noise samples are too few")
    samples = np.random.default_rng(seed).standard_normal(count)
    samples -= samples.mean()
    return samples / np.sqrt(np.mean(samples ** 2))


def noise_source(values: np.ndarray, step: float, seed: int) -> str:
    """Source vnoise on node unit, a PWL through `values` at every `step`."""
    times = np.arange(len(values)) * step
    pairs = [f"{when:.9g} {value:.6f}" for when, value in zip(times, values)]
    lines = [f"* unit noise for records_chatter, seed {seed}, a sample every {step * 1e6:g} us",
             "* written by python -m duffel_trip.records", "vnoise unit 0 pwl("]
    for start in range(0, len(pairs), PWL_PAIRS_PER_LINE):
        lines.append("+ " + " ".join(pairs[start:start + PWL_PAIRS_PER_LINE]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def noise_count(stop: float, step: float = NOISE_STEP) -> int:
    """Samples that reach one step past `stop`."""
    return int(math.ceil(stop / step)) + 2


# decks and runs

def spice_number(text: str) -> float:
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise RecordError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SPICE_SUFFIXES.get(match[2], 1.0)


def deck_stop(deck: Path) -> float:
    """Stop time of the one transient of a deck."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise RecordError(f"{deck}: cannot read ({error.strerror or error})") from None
    found = TRAN_LINE.findall(text)
    if len(found) != 1:
        raise RecordError(f"{deck} holds {len(found)} tran lines, not one")
    return spice_number(found[0][1])


def wrapper_window(path: Path) -> tuple[float, float, float]:
    """V_s, V_os and tau of the wrapper's defaults."""
    text = path.read_text()
    values = []
    for name in ("duffel_trip_v_s", "duffel_trip_v_os", "duffel_trip_tau"):
        match = re.search(rf"\b{name}=(\S+)", text)
        if not match:
            raise RecordError(f"{path} sets no {name}")
        values.append(spice_number(match[1]))
    return tuple(values)


def thresholds(v_s: float, v_os: float) -> tuple[float, float]:
    """Static V_H and V_L of the model, in V of INP - INM."""
    return v_os + fold() * v_s, v_os - fold() * v_s


@dataclass
class Run:
    bench: str
    out: Path
    options: list[str] = field(default_factory=list)
    signoff: str = "signoff"
    seconds: float = 0.0

    @property
    def command(self) -> list[str]:
        return [self.signoff, "sim", CONFIG, self.bench, "--corner", CORNER, "--samples", "0", *self.options,
                "--out", str(self.out)]

    @property
    def text(self) -> str:
        return shlex.join(self.command)

    def made_by(self, record: str) -> str:
        return f"python -m duffel_trip.records {record}, from {self.text}"

    @property
    def deck(self) -> Path:
        return ROOT / "benches" / f"{self.bench}.sp"

    def folder(self, name: str = CORNER) -> Path:
        return ROOT / self.out / "spec" / self.bench / name

    def execute(self) -> None:
        out = ROOT / self.out
        shutil.rmtree(out, ignore_errors=True)
        out.parent.mkdir(parents=True, exist_ok=True)
        log = out.parent / f"{out.name}.log"
        start = time.monotonic()
        with open(log, "w") as stream:
            try:
                result = subprocess.run(self.command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                        stdin=subprocess.DEVNULL)
            except OSError as error:
                raise RecordError(f"{self.signoff}: cannot start ({error.strerror or error})") from None
        self.seconds = time.monotonic() - start
        if result.returncode != 0:
            lines = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
            last = lines[-1] if lines else "no output"
            raise RecordError(f"{self.bench}: signoff sim exited {result.returncode} ('{last}', see {log})")


def load(folder: Path, raw: str, names, stop: float) -> dict[str, np.ndarray]:
    """Vectors of a run's transient, which must reach the deck's stop time."""
    try:
        wave = post.load(folder / raw, names)
    except (post.PostError, rawfile.RawFileError) as error:
        raise RecordError(str(error)) from None
    end = wave[names[0]][-1]
    if end < stop * (1 - 1e-6):
        raise RecordError(f"{folder / raw} ends at {end * 1e6:.6g} us, short of the deck's {stop * 1e6:.6g} us")
    return wave


def check_view(folder: Path, extracted: bool) -> None:
    """The run used the model, or the extracted leaves, as its record says."""
    try:
        cells = (folder / "cells.spice").read_text()
        deck = (folder / "run.sp").read_text()
    except OSError as error:
        raise RecordError(f"{folder}: {error.strerror or error}") from None
    for leaf in LEAVES if extracted else ():
        if f"* {leaf}, extracted by Magic" not in cells:
            raise RecordError(f"{folder}: {leaf} was not simulated from its extraction")
    if not extracted and ("duffel_trip_va" not in deck or re.search(r"^\.subckt dt_core\b", cells, re.MULTILINE)):
        raise RecordError(f"{folder}: the run did not simulate the model alone")


def printed(folder: Path, name: str) -> float:
    text = (folder / "run.log").read_text(errors="replace")
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise RecordError(f"{folder}: {name} is not printed")
    return float(values[-1])


# waveform helpers

def mean_over(t, y, start: float, stop: float) -> float:
    """Time average of `y` from `start` to `stop`, with linear interpolation."""
    if not t[0] <= start < stop <= t[-1]:
        raise RecordError(f"average from {start:.6g} to {stop:.6g} s lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, times) / (stop - start))


def first_after(edges: measure.Edges, sense: int, after: float) -> float:
    match = edges.times[(edges.senses == sense) & (edges.times >= after)]
    return float(match[0]) if len(match) else math.nan


def edge_names(senses) -> str:
    return " ".join("rise" if sense > 0 else "fall" for sense in senses)


def decimate(t, start: float, stop: float, points: int, voltages: dict, currents: dict) -> dict[str, np.ndarray]:
    """Bin centres, voltages at each centre and currents averaged over each bin."""
    bounds = np.linspace(start, stop, points + 1)
    centres = (bounds[:-1] + bounds[1:]) / 2
    found = {"time": centres}
    for name, y in voltages.items():
        found[name] = np.interp(centres, t, y)
    for name, y in currents.items():
        found[name] = np.array([mean_over(t, y, low, high) for low, high in zip(bounds[:-1], bounds[1:])])
    return found


# cycling record

def ideal_out(drive, enabled, v_h: float, v_l: float) -> np.ndarray:
    """OUT of a comparator with a static window, low while PD is asserted and low at each release."""
    state = np.zeros(len(drive), dtype=bool)
    high = False
    for index, (value, on) in enumerate(zip(drive, enabled)):
        if not on:
            high = False
        elif value > v_h:
            high = True
        elif value < v_l:
            high = False
        state[index] = high
    return state


def state_edges(t, state) -> measure.Edges:
    change = np.flatnonzero(state[1:] != state[:-1]) + 1
    return measure.Edges(t[change], np.where(state[change], 1, -1))


@dataclass
class Frame:
    index: int
    start: float
    stop: float
    release: float
    entry: float
    expected: measure.Edges
    found: measure.Edges
    idd: float

    @property
    def lags(self) -> np.ndarray:
        return self.found.times - self.expected.times

    @property
    def ok(self) -> bool:
        if len(self.found.times) != len(self.expected.times):
            return False
        if not np.array_equal(self.found.senses, self.expected.senses):
            return False
        return bool(np.all((self.lags >= -EDGE_EARLY) & (self.lags <= EDGE_LATE)))


def select(edges: measure.Edges, start: float, stop: float) -> measure.Edges:
    inside = (edges.times >= start) & (edges.times < stop)
    return measure.Edges(edges.times[inside], edges.senses[inside])


def frames(wave, v_h: float, v_l: float) -> list[Frame]:
    """The record cut into frames of the PD period, each holding one release, counted from the record start."""
    t = wave["time"]
    pd = wave["pd"] - wave["vdd"] / 2
    releases = measure.crossings(t, pd, 0.0, "fall")
    entries = measure.crossings(t, pd, 0.0, "rise")
    if len(releases) < 2:
        raise RecordError(f"PD is released {len(releases)} times, so the record has no frames")
    period = float(np.median(np.diff(releases)))
    if np.any(np.abs(np.diff(releases) / period - 1) > 0.01):
        raise RecordError("PD releases are not evenly spaced")
    offset = releases[0] - t[0]

    enabled = pd < 0
    expected = state_edges(t, ideal_out(wave["inp"] - wave["inm"], enabled, v_h, v_l))
    found = measure.edges(t, wave["out"], float(wave["vdd"][-1]) / 2)

    cut = []
    for index, release in enumerate(releases):
        start = release - offset
        stop = min(start + period, float(t[-1]))
        later = entries[entries > release]
        entry = float(later[0]) if len(later) else math.nan
        cut.append(Frame(index, start, stop, float(release), entry, select(expected, start, stop),
                         select(found, start, stop), -mean_over(t, wave["idd"], start, stop)))
    if cut[-1].stop < t[-1] or cut[0].start > t[0] + 1e-12:
        raise RecordError("the frames do not cover the record")
    return cut


def record_cycling(run: Run, csv_dir: Path, plot_dir: Path) -> tuple[list[str], list[str]]:
    run.execute()
    folder = run.folder()
    check_view(folder, extracted=False)
    wave = load(folder, "records_cycling.raw", ("time", "pd", "inp", "inm", "out", "vdd", "i(vdd)"),
                deck_stop(run.deck))
    wave["idd"] = wave.pop("i(vdd)")
    v_s, v_os, tau = wrapper_window(ROOT / WRAPPER)
    v_h, v_l = thresholds(v_s, v_os)

    cut = frames(wave, v_h, v_l)
    t = wave["time"]
    mean_na = -mean_over(t, wave["idd"], float(t[0]), float(t[-1])) * 1e9
    deck_na = printed(folder, "idd_mean_na")
    problems = []
    if abs(deck_na / mean_na - 1) > DECK_AGREEMENT:
        problems.append(f"cycling: the deck reads {deck_na:.6g} nA and the raw file {mean_na:.6g} nA")

    rows = []
    for frame in cut:
        lag = f"{np.max(frame.lags) * 1e6:.3f}" if frame.ok and len(frame.lags) else ""
        rows.append([frame.index, f"{frame.release * 1e6:.2f}", f"{frame.entry * 1e6:.2f}",
                     edge_names(frame.expected.senses), edge_names(frame.found.senses), "yes" if frame.ok else "no",
                     lag, f"{frame.idd * 1e9:.3f}"])
        if not frame.ok:
            problems.append(f"cycling: frame {frame.index} has OUT edges '{edge_names(frame.found.senses)}', "
                            f"the input asks for '{edge_names(frame.expected.senses)}'")
    expected = sum(len(frame.expected.times) for frame in cut)
    found = sum(len(frame.found.times) for frame in cut)
    matched = sum(frame.ok for frame in cut)
    rows.append(["all", "", "", f"{expected} edges", f"{found} edges", f"{matched} of {len(cut)} frames", "",
                 f"{mean_na:.3f}"])

    comments = [run.made_by("cycling"),
                f"duffel_trip_va at the wrapper's defaults (the fit at tt, V_s {v_s * 1e3:g} mV, V_os "
                f"{v_os * 1e3:g} mV, tau {tau * 1e6:g} us); expected edges from a static window of "
                f"{v_l * 1e3:.2f} to {v_h * 1e3:.2f} mV"]
    write_csv(csv_dir / "pd_cycling.csv", comments,
              ["frame", "release_us", "entry_us", "expected", "found", "match", "max_lag_us", "idd_na"], rows)
    plot_cycling(plot_dir / "records_cycling.png", wave, cut, v_h, v_l, mean_na, run)
    summary = (f"cycling: mean supply current {mean_na:.2f} nA over {(t[-1] - t[0]) * 1e3:g} ms, "
               f"{found} OUT edges for {expected} expected, {matched} of {len(cut)} frames match ({run.seconds:.1f} s)")
    return [summary], problems


# chatter record

@dataclass
class Crossing:
    direction: int
    start: float
    stop: float
    edges: measure.Edges
    ramp_mv: np.ndarray

    @property
    def first_mv(self) -> float:
        return float(self.ramp_mv[0]) if len(self.ramp_mv) else math.nan

    @property
    def last_mv(self) -> float:
        return float(self.ramp_mv[-1]) if len(self.ramp_mv) else math.nan

    @property
    def clean(self) -> bool:
        return len(self.edges.senses) == 1 and self.edges.senses[0] == self.direction


def ramp_segments(t, ramp) -> list[tuple[int, float, float]]:
    """Direction, start and stop of each monotonic run of `ramp`, flats joined to the run before."""
    step = np.diff(ramp)
    slope = np.where(np.abs(step) > 1e-9 * np.ptp(ramp), np.sign(step), 0)
    moving = np.flatnonzero(slope)
    if len(moving) == 0:
        raise RecordError("the ramp never moves")
    turns = moving[1:][slope[moving[1:]] != slope[moving[:-1]]]
    bounds = [float(t[0])] + [float(t[index]) for index in turns] + [float(t[-1])]
    first = int(slope[moving[0]])
    return [(first * (-1) ** number, bounds[number], bounds[number + 1]) for number in range(len(bounds) - 1)]


def crossing_edges(t, ramp, out, level: float) -> list[Crossing]:
    """OUT edges in each run of the ramp, with the ramp's value at each, in mV."""
    found = measure.edges(t, out, level)
    crossings = []
    for direction, start, stop in ramp_segments(t, ramp):
        last = stop >= t[-1]
        inside = (found.times >= start) & ((found.times <= stop) if last else (found.times < stop))
        edges = measure.Edges(found.times[inside], found.senses[inside])
        crossings.append(Crossing(direction, start, stop, edges, np.interp(edges.times, t, ramp) * 1e3))
    return crossings


def record_chatter(run: Run, csv_dir: Path, plot_dir: Path) -> tuple[list[str], list[str]]:
    stop = deck_stop(run.deck)
    unit = unit_noise(NOISE_SEED, noise_count(stop))
    noise_file = ROOT / NOISE_FILE
    noise_file.parent.mkdir(parents=True, exist_ok=True)
    noise_file.write_text(noise_source(unit, NOISE_STEP, NOISE_SEED))

    run.execute()
    v_s, v_os, _ = wrapper_window(ROOT / WRAPPER)
    v_h, v_l = thresholds(v_s, v_os)
    results = {}
    for level in NOISE_LEVELS_MV:
        folder = run.folder(f"{CORNER}_noise_mv_{float(level)!r}")
        check_view(folder, extracted=False)
        wave = load(folder, "records_chatter.raw", ("time", "ramp", "inp", "inm", "out", "vdd"), stop)
        crossings = crossing_edges(wave["time"], wave["ramp"] - wave["inm"], wave["out"],
                                   float(wave["vdd"][-1]) / 2)
        if len(crossings) != 2:
            raise RecordError(f"noise {level} mV: the ramp runs {len(crossings)} ways, not up and down")
        results[level] = (crossings, printed(folder, "noise_rms_mv"))

    rows = []
    lines = []
    for level, (crossings, applied_mv) in results.items():
        span_mv = (unit.max() - unit.min()) * level
        for crossing in crossings:
            rows.append([f"{level:g}", f"{applied_mv:.3f}", f"{span_mv:.1f}", "up" if crossing.direction > 0 else "down",
                         len(crossing.edges.times), int(np.sum(crossing.edges.senses > 0)),
                         int(np.sum(crossing.edges.senses < 0)), "yes" if crossing.clean else "no",
                         f"{crossing.first_mv:.2f}", f"{crossing.last_mv:.2f}"])
        counts = ", ".join(f"{len(crossing.edges.times)} {'up' if crossing.direction > 0 else 'down'}"
                           for crossing in crossings)
        lines.append(f"chatter: noise {level:g} mV rms, OUT edges per crossing {counts}")

    comments = [run.made_by("chatter"),
                f"duffel_trip_va at the wrapper's defaults (the fit at tt, static window {v_l * 1e3:.2f} to "
                f"{v_h * 1e3:.2f} mV); INP ramps INM +- 50 mV up in 10 ms and down in 10 ms; unit Gaussian noise "
                f"of seed {NOISE_SEED}, a sample every {NOISE_STEP * 1e6:g} us joined by straight lines and scaled "
                f"to noise_mv rms over its samples"]
    write_csv(csv_dir / "chatter.csv", comments,
              ["noise_mv", "applied_rms_mv", "noise_pp_mv", "crossing", "edges", "rises", "falls", "clean",
               "first_edge_mv", "last_edge_mv"], rows)
    plot_chatter(plot_dir / "records_chatter.png", results, v_h, v_l, run)
    lines[-1] += f" ({run.seconds:.1f} s for {len(NOISE_LEVELS_MV)} runs)"
    return lines, []


# PD and wake waveform

def pd_wake_timing(wave) -> dict[str, tuple[float, str, str]]:
    """Wake-up and PD entry read from the pins, READY and IDD."""
    t = wave["time"]
    supply = float(wave["vdd"][-1])
    half = supply / 2
    idd = -wave["idd"]
    pd = measure.edges(t, wave["pd"], half)
    release = first_after(pd, -1, t[0])
    entry = first_after(pd, 1, release)
    crossing = first_after(measure.edges(t, wave["inp"] - wave["inm"], 0.0), 1, release)
    ready = first_after(measure.edges(t, wave["ready"], half), 1, release)
    out = measure.edges(t, wave["out"], half)
    detect = first_after(out, 1, crossing)
    fall = first_after(out, -1, entry)
    for name, value in (("PD release", release), ("PD entry", entry), ("INP crossing", crossing),
                        ("READY rise", ready), ("OUT rise", detect), ("OUT fall", fall)):
        if math.isnan(value):
            raise RecordError(f"pd_wake: no {name} in the record")
    if not release < crossing < entry:
        raise RecordError("pd_wake: the crossing does not lie between release and entry")

    # IDD moves with each edge, and with INP's step before INP reaches INM, so every average ends a
    # little before the edge
    quiet = crossing - GUARD
    enabled = mean_over(t, idd, quiet - AVERAGE_SPAN, quiet)
    awake = (t >= release) & (t <= quiet)
    settle = measure.settle_time(t[awake], np.abs(idd[awake] - enabled) <= SETTLE_BAND * enabled, release)
    timing = {
        "ipd_before_na": (mean_over(t, idd, release - GUARD - PD_SPAN, release - GUARD) * 1e9, "nA",
                          f"IDD over {PD_SPAN * 1e6:g} us ending {GUARD * 1e6:g} us before the release"),
        "ready_us": ((ready - release) * 1e6, "us", "PD release to READY at VDD/2"),
        "idd_settle_us": (settle * 1e6, "us",
                          f"PD release until IDD stays within {SETTLE_BAND:.0%} of its enabled value"),
        "out_peak_pct": (float(np.max(wave["out"][(t >= release) & (t <= crossing)])) / supply * 100, "% of VDD",
                         "peak of OUT from the release to the crossing"),
        "idd_low_na": (enabled * 1e9, "nA",
                       f"IDD over {AVERAGE_SPAN * 1e6:g} us ending {GUARD * 1e6:g} us before the crossing, OUT low"),
        "crossing_us": ((crossing - release) * 1e6, "us", "PD release to INP crossing INM"),
        "detect_us": ((detect - crossing) * 1e6, "us", "INP crossing INM to OUT at VDD/2"),
        "idd_high_na": (mean_over(t, idd, entry - GUARD - AVERAGE_SPAN, entry - GUARD) * 1e9, "nA",
                        f"IDD over {AVERAGE_SPAN * 1e6:g} us ending {GUARD * 1e6:g} us before PD entry, OUT high"),
        "pd_entry_ns": ((fall - entry) * 1e9, "ns", "PD at VDD/2 to OUT at VDD/2"),
    }
    after = t >= entry
    for level in PD_LEVELS_NA:
        below = measure.settle_time(t[after], idd[after] < level * 1e-9, entry)
        timing[f"pd_{level}na_us"] = (below * 1e6, "us", f"PD entry until IDD stays below {level} nA")
    timing["ipd_end_na"] = (mean_over(t, idd, float(t[-1]) - END_SPAN, float(t[-1])) * 1e9, "nA",
                            f"IDD over the last {END_SPAN * 1e6:g} us")
    for name, (value, _, _) in timing.items():
        if not math.isfinite(value):
            raise RecordError(f"pd_wake: {name} is {value}, so IDD or OUT does not settle in the record")
    return timing


def record_pd_wake(run: Run, csv_dir: Path, plot_dir: Path) -> tuple[list[str], list[str]]:
    run.execute()
    folder = run.folder()
    check_view(folder, extracted=True)
    wave = load(folder, "pd_wake.raw", ("time", "pd", "inp", "inm", "out", "vdd", "xdut.ready", "i(vdd)"),
                deck_stop(run.deck))
    wave["ready"] = wave.pop("xdut.ready")
    wave["idd"] = wave.pop("i(vdd)")
    timing = pd_wake_timing(wave)

    t = wave["time"]
    points = decimate(t, float(t[0]), float(t[-1]), WAVEFORM_POINTS,
                      {name: wave[name] for name in ("pd", "inp", "inm", "out", "ready")}, {"idd": -wave["idd"]})
    rows = [[f"{when * 1e6:.2f}", fixed(pd, 4), fixed(inp, 5), fixed(out, 4), fixed(ready, 4), f"{idd * 1e9:.4g}"]
            for when, pd, inp, out, ready, idd in zip(points["time"], points["pd"], points["inp"], points["out"],
                                                      points["ready"], points["idd"])]
    view = "dt_bias and dt_core extracted by Magic, sky130_fd_sc_hd__inv_1 load; tt, 1.8 V, 27 C, INM 0.9 V"
    write_csv(csv_dir / "pd_wake_waveform.csv",
              [run.made_by("pd_wake"), f"{view}; {WAVEFORM_POINTS} bins, voltages at each bin centre and idd_na "
               "averaged over the bin"],
              ["time_us", "pd_v", "inp_v", "out_v", "ready_v", "idd_na"], rows)
    write_csv(csv_dir / "pd_wake_timing.csv", [run.made_by("pd_wake"), view],
              ["figure", "value", "unit", "reading"],
              [[name, f"{value:.4g}", unit, about] for name, (value, unit, about) in timing.items()])
    plot_pd_wake(plot_dir / "pd_wake_waveform.png", points, timing, run)
    return [f"pd_wake: READY {timing['ready_us'][0]:.2f} us and IDD settled {timing['idd_settle_us'][0]:.2f} us "
            f"after release, detect {timing['detect_us'][0]:.2f} us, OUT low {timing['pd_entry_ns'][0]:.1f} ns "
            f"after PD entry, IDD under 1 nA {timing['pd_1na_us'][0]:.1f} us after ({run.seconds:.1f} s)"], []


# files

def fixed(value: float, digits: int) -> str:
    """A value rounded to `digits` places, with no minus sign on a zero."""
    return f"{round(value, digits) + 0.0:.{digits}f}"


def write_csv(path: Path, comments: list[str], header: list[str], rows: list[list]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        for comment in comments:
            stream.write(f"# {comment}\n")
        if header:
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(header)
            writer.writerows(rows)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110, metadata={"Software": None})
    pyplot().close(figure)


def pd_input_panels(plt, t, wave):
    """Four stacked panels, the first two holding PD and INP - INM."""
    figure, axes = plt.subplots(4, 1, figsize=(9, 6.5), sharex=True)
    axes[0].plot(t, wave["pd"], color="tab:gray")
    axes[0].set_ylabel("PD (V)")
    axes[1].plot(t, (wave["inp"] - wave["inm"]) * 1e3, color="tab:blue")
    axes[1].set_ylabel("INP - INM (mV)")
    return figure, axes


def plot_cycling(path: Path, wave, cut: list[Frame], v_h: float, v_l: float, mean_na: float, run: Run) -> None:
    plt = pyplot()
    t = wave["time"] * 1e3
    figure, axes = pd_input_panels(plt, t, wave)
    for level in (v_h, v_l):
        axes[1].axhline(level * 1e3, color="tab:red", linestyle=":", linewidth=0.8)
    axes[2].plot(t, wave["out"], color="tab:green")
    for frame in cut:
        axes[2].plot(frame.expected.times * 1e3, np.where(frame.expected.senses > 0, 1.9, -0.1), "k|", markersize=8)
    axes[2].set_ylabel("OUT (V)")
    axes[2].set_title("ticks: edges that the input asks for", fontsize=8, loc="right")
    axes[3].semilogy(t, np.clip(-wave["idd"] * 1e9, 0.05, None), color="tab:purple")
    axes[3].set_ylabel("IDD (nA)")
    axes[3].set_xlabel("time (ms)")
    figure.suptitle(f"PD cycling on the duffel_trip_va model (fit at tt), mean IDD {mean_na:.1f} nA\n"
                    f"{run.text}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def plot_chatter(path: Path, results, v_h: float, v_l: float, run: Run) -> None:
    plt = pyplot()
    figure, (counts, places) = plt.subplots(1, 2, figsize=(9, 4))
    levels = list(results)
    for number, (name, direction) in enumerate((("up", 1), ("down", -1))):
        values = [len(next(c for c in results[level][0] if c.direction == direction).edges.times) for level in levels]
        counts.plot(levels, values, "o-", label=f"crossing {name}")
    counts.axhline(1, color="k", linestyle=":", linewidth=0.8)
    counts.set_xlabel("noise (mV rms)")
    counts.set_ylabel("OUT edges per crossing")
    counts.legend()
    for row, level in enumerate(levels):
        for crossing in results[level][0]:
            colour = "tab:blue" if crossing.direction > 0 else "tab:orange"
            for sense, marker in ((1, "^"), (-1, "v")):
                chosen = crossing.edges.senses == sense
                places.plot(crossing.ramp_mv[chosen], np.full(int(np.sum(chosen)), row + 0.15 * crossing.direction),
                            marker, color=colour, linestyle="none", markersize=5)
    for level in (v_h, v_l):
        places.axvline(level * 1e3, color="tab:red", linestyle=":", linewidth=0.8)
    places.set_yticks(range(len(levels)), [f"{level:g} mV" for level in levels])
    places.set_xlabel("ramp at each OUT edge, INP - INM without noise (mV)")
    places.set_ylabel("noise (rms)")
    places.set_title("OUT rise ^, fall v; colour as the crossing", fontsize=8)
    figure.suptitle(f"Chatter on a 10 mV/ms ramp, duffel_trip_va model (fit at tt)\n{run.text}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def plot_pd_wake(path: Path, points, timing, run: Run) -> None:
    plt = pyplot()
    t = points["time"] * 1e6
    figure, axes = pd_input_panels(plt, t, points)
    axes[2].plot(t, points["out"], color="tab:green", label="OUT")
    axes[2].plot(t, points["ready"], color="tab:olive", linestyle="--", label="READY")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper left", fontsize=8)
    axes[3].semilogy(t, np.clip(points["idd"] * 1e9, 0.05, None), color="tab:purple")
    axes[3].set_ylabel("IDD (nA)")
    axes[3].set_xlabel("time (us)")
    figure.suptitle(f"PD and wake at tt, extracted dt_bias and dt_core: READY "
                    f"{timing['ready_us'][0]:.1f} us after release, OUT low {timing['pd_entry_ns'][0]:.0f} ns after "
                    f"PD entry\n{run.text}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


# command

RECORDS = {
    "cycling": (record_cycling, "records_cycling", [], ["pd_cycling.csv"], ["records_cycling.png"]),
    "chatter": (record_chatter, "records_chatter",
                ["--at", "noise_mv=" + ",".join(f"{level:g}" for level in NOISE_LEVELS_MV), "-j", "2"],
                ["chatter.csv"], ["records_chatter.png"]),
    "pd_wake": (record_pd_wake, "pd_wake", [], ["pd_wake_waveform.csv", "pd_wake_timing.csv"],
                ["pd_wake_waveform.png"]),
}


def fail(record: str, csv_dir: Path, plot_dir: Path, run: Run, files: list[str], plots: list[str],
         error: Exception) -> None:
    """A failed record keeps its CSV files, saying so, and loses its plots."""
    for name in files:
        write_csv(csv_dir / name, [run.made_by(record), f"failed: {error}"], [], [])
    for name in plots:
        (plot_dir / name).unlink(missing_ok=True)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m duffel_trip.records", description=__doc__)
    parser.add_argument("records", nargs="*", metavar="RECORD", help=f"some of {', '.join(RECORDS)} (default: all)")
    parser.add_argument("--runs", type=Path, default=Path("build/records"), help="run folders, under the root")
    parser.add_argument("--csv", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--signoff", default="signoff")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.records if name not in RECORDS]
    if unknown:
        parser.error(f"no record {', '.join(unknown)}")

    failed = False
    for name in arguments.records or list(RECORDS):
        function, bench, options, files, plots = RECORDS[name]
        run = Run(bench, arguments.runs / name, list(options), arguments.signoff)
        print(run.text, flush=True)
        try:
            lines, problems = function(run, arguments.csv, arguments.plots)
        except (RecordError, OSError, ValueError) as error:
            print(f"{name}: failed: {error}", file=sys.stderr, flush=True)
            fail(name, arguments.csv, arguments.plots, run, files, plots, error)
            failed = True
            continue
        for line in lines:
            print(line, flush=True)
        for problem in problems:
            print(problem, file=sys.stderr, flush=True)
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
