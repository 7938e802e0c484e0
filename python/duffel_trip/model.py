"""Model bench: fits duffel_trip_va to the transistors at one corner and compares the two."""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable

from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from .measure import NUMBER

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
TRANSISTORS = ROOT / "spice" / "duffel_trip.spice"
WRAPPER = ROOT / "spice" / "duffel_trip_model.spice"
OSDI = ROOT / "build" / "model" / "duffel_trip_va.osdi"
STD_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
MACRO_INCLUDE = ".include spice/duffel_trip.spice"

K = 2.0
FIT_VTH = 0.9
CHECK_VTH = (0.7, 1.1)
OVERDRIVE = 0.02
JOBS = 3

# fit
RUNS = 4
WIDTH_TOLERANCE = 0.002
CENTRE_TOLERANCE_MV = 0.05
DELAY_TOLERANCE = 0.005
SUPPLY_TOLERANCE = 0.01

# what each deck prints, and the values it leaves when OUT never switched
FIGURES = {
    "hyst": ("vh_mv", "vl_mv", "width_mv", "centre_mv", "width_swept_mv"),
    "delay": ("rise_us", "fall_us"),
    "iq": ("idd_low_na", "idd_high_na"),
    "pd": ("ipd_na",),
}
UNSWITCHED_DELAY_US = 1000

LOG_ERRORS = re.compile(r"^\s*error\b|simulation\(s\) aborted|simulation interrupted|timestep too small",
                        re.IGNORECASE | re.MULTILINE)
WHOLE_NUMBER = re.compile(rf"^{NUMBER}$")

SPICEINIT = """\
* settings of every deck that the model bench runs
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
set num_threads=1
"""


class ModelError(RuntimeError):
    """A simulation, reading or fit that gives no trustworthy figure."""


# model

@dataclass(frozen=True)
class Window:
    """What the fit sets: window scale and offset in V, time constant in s."""

    v_s: float
    v_os: float
    tau: float


@dataclass(frozen=True)
class Supply:
    """Supply current in A: enabled with OUT low, enabled with OUT high, powered down."""

    low: float
    high: float
    powered_down: float


def parameters(window: Window, supply: Supply) -> dict[str, float]:
    return {
        "duffel_trip_v_s": window.v_s,
        "duffel_trip_v_os": window.v_os,
        "duffel_trip_tau": window.tau,
        "duffel_trip_idd_low": supply.low,
        "duffel_trip_idd_high": supply.high,
        "duffel_trip_idd_pd": supply.powered_down,
    }


def fold(k: float = K) -> float:
    """Normalised drive at the upper fold of tanh(k s + u) = s."""
    state = math.sqrt(1 - 1 / k)
    return k * state - math.atanh(state)


def static_width(v_s: float, k: float = K) -> float:
    return 2 * fold(k) * v_s


def step_time(overdrive: float, k: float = K) -> float:
    """Time in units of tau from a step to s = 0 (OUT at half supply).

    The input steps from `overdrive` (normalised to V_s) below the lower fold to
    as far above the upper one, as the delay deck does.
    """
    if overdrive <= 0:
        raise ModelError(f"overdrive {overdrive:.6g} is not positive")
    before = -fold(k) - overdrive
    after = fold(k) + overdrive
    lower = -math.sqrt(1 - 1 / k)
    start = brentq(lambda s: math.tanh(k * s + before) - s, -1.0, lower)

    def crossing(_, s):
        return s[0]

    crossing.terminal = True
    crossing.direction = 1
    solution = solve_ivp(lambda _, s: [math.tanh(k * s[0] + after) - s[0]], (0, 1e3), [start],
                         events=crossing, rtol=1e-9, atol=1e-12)
    if not len(solution.t_events[0]):
        raise ModelError(f"the normalised state does not reach zero for overdrive {overdrive:.6g}")
    return float(solution.t_events[0][0])


# readings

@dataclass(frozen=True)
class Reading:
    """What the hyst and delay decks read at one threshold."""

    width_mv: float
    centre_mv: float
    rise_us: float
    fall_us: float

    @property
    def delay_us(self) -> float:
        return (self.rise_us + self.fall_us) / 2


def figures(text: str, names: Iterable[str]) -> dict[str, float]:
    """Last value printed as `name = number` for each name, which must all be there and clean."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
        if not values:
            raise ModelError(f"{name} is not printed")
        for value in values:
            value = value.strip()
            if not WHOLE_NUMBER.match(value) or not math.isfinite(float(value)):
                raise ModelError(f"{name} is printed as '{value}'")
        found[name] = float(values[-1].strip())
    return found


def check_switched(bench: str, found: dict[str, float]) -> None:
    """The deck's own values for an OUT that never switched, or for impossible thresholds."""
    if bench == "hyst":
        if found["width_mv"] <= 0 or found["vh_mv"] <= found["vl_mv"]:
            raise ModelError(f"hyst reads no window (width {found['width_mv']:.6g} mV)")
        if found["width_swept_mv"] <= 0:
            raise ModelError("hyst reads no swept window")
    if bench == "delay":
        for name in ("rise_us", "fall_us"):
            if not 0 < found[name] < UNSWITCHED_DELAY_US:
                raise ModelError(f"delay reads {name} {found[name]:.6g} us, so OUT did not switch")
    if bench in ("iq", "pd"):
        for name, value in found.items():
            if value <= 0:
                raise ModelError(f"{bench} reads {name} {value:.6g} nA, not a positive current")


def read_log(bench: str, text: str, returncode: int = 0) -> dict[str, float]:
    error = LOG_ERRORS.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise ModelError(f"ngspice reports '{line}'")
    if returncode != 0:
        raise ModelError(f"ngspice exited {returncode}")
    found = figures(text, FIGURES[bench])
    check_switched(bench, found)
    return found


# decks

@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path
    std_cells: Path
    vdd: float
    osdi: Path = OSDI
    jobs: int = JOBS


def deck_text(bench_text: str, prologue: list[str], macro: str, params: dict[str, float]) -> str:
    """The bench deck with its include of the macro replaced and `params` set after its own."""
    lines = bench_text.splitlines()
    includes = [index for index, line in enumerate(lines) if line.strip() == MACRO_INCLUDE]
    if len(includes) != 1:
        raise ModelError(f"the deck holds {len(includes)} lines '{MACRO_INCLUDE}', not one")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends or any(line.strip() for line in lines[ends[-1] + 1:]):
        raise ModelError("the deck does not finish with .end")

    lines[includes[0]] = macro
    settings = [f".param {name}={value!r}" for name, value in params.items()]
    body = lines[1:ends[-1]] + settings + [".end"]
    return "\n".join([lines[0], *prologue, *body]) + "\n"


@dataclass(frozen=True)
class Job:
    bench: str
    vth: float
    window: Window | None = None
    supply: Supply | None = None
    label: str = ""

    @property
    def on_model(self) -> bool:
        return self.window is not None

    @property
    def name(self) -> str:
        view = "model" if self.on_model else "fet"
        return "_".join(part for part in (view, self.bench, f"{self.vth:g}", self.label) if part)


def prepare(setup: Setup) -> None:
    """ngspice reads .spiceinit from its working folder, which is the run folder."""
    (setup.folder / ".spiceinit").write_text(SPICEINIT)


def build(job: Job, setup: Setup) -> Path:
    params = {"vdd": setup.vdd, "vth": job.vth}
    if job.on_model:
        prologue = [f".include {setup.header}", f".include {setup.std_cells}",
                    ".control", f"pre_osdi {setup.osdi}", ".endc"]
        macro = f".include {WRAPPER}"
        params.update(parameters(job.window, job.supply))
    else:
        prologue = [f".include {setup.header}", f".include {setup.netlist}", f".include {setup.std_cells}"]
        macro = f".include {TRANSISTORS}"
    text = deck_text((BENCHES / f"{job.bench}.sp").read_text(), prologue, macro, params)
    deck = setup.folder / f"{job.name}.sp"
    deck.write_text(text)
    return deck


def simulate(job: Job, setup: Setup) -> dict[str, float]:
    deck = build(job, setup)
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    try:
        return read_log(job.bench, log.read_text(errors="replace"), result.returncode)
    except ModelError as error:
        raise ModelError(f"{job.name}: {error}, see {log}") from None


def run_all(jobs: list[Job], setup: Setup) -> dict[Job, dict[str, float]]:
    with ThreadPoolExecutor(max_workers=setup.jobs) as pool:
        futures = {job: pool.submit(simulate, job, setup) for job in jobs}
        return {job: future.result() for job, future in futures.items()}


def reading(hyst: dict[str, float], delay: dict[str, float]) -> Reading:
    return Reading(hyst["width_mv"], hyst["centre_mv"], delay["rise_us"], delay["fall_us"])


# fit

def first_guess(target: Reading, k: float = K) -> Window:
    """Window from the fold formula and tau from the normalised step response.

    Both leave out the lag of the decks' sweeps, which the search takes up.
    """
    v_s = target.width_mv * 1e-3 / (2 * fold(k))
    tau = target.delay_us * 1e-6 / step_time(OVERDRIVE / v_s, k)
    return Window(v_s, target.centre_mv * 1e-3, tau)


def converged(reading: Reading, target: Reading) -> bool:
    return (
        abs(reading.width_mv / target.width_mv - 1) <= WIDTH_TOLERANCE
        and abs(reading.centre_mv - target.centre_mv) <= CENTRE_TOLERANCE_MV
        and abs(reading.delay_us / target.delay_us - 1) <= DELAY_TOLERANCE
    )


def step(window: Window, reading: Reading, target: Reading) -> Window:
    """Proportional steps: the width scales with V_s, the delay with tau, and the centre follows V_os."""
    return Window(
        window.v_s * target.width_mv / reading.width_mv,
        window.v_os + (target.centre_mv - reading.centre_mv) * 1e-3,
        window.tau * target.delay_us / reading.delay_us,
    )


@dataclass(frozen=True)
class Fit:
    window: Window
    reading: Reading
    runs: int


def search(target: Reading, model: Callable[[Window], Reading], start: Window, runs: int = RUNS,
           report: Callable[[str], None] = lambda _: None) -> Fit:
    """Steps from `start` until the model reads the target, in at most `runs` runs of `model`."""
    window = start
    for run in range(1, runs + 1):
        found = model(window)
        report(f"fit run {run}: V_s {window.v_s * 1e3:.4f} mV, V_os {window.v_os * 1e3:.4f} mV, "
               f"tau {window.tau * 1e6:.4f} us read width {found.width_mv:.4f} mV, "
               f"centre {found.centre_mv:.4f} mV, delay {found.delay_us:.4f} us")
        if converged(found, target):
            return Fit(window, found, run)
        window = step(window, found, target)
    raise ModelError(f"the fit does not converge in {runs} runs (target width {target.width_mv:.4f} mV, "
                     f"centre {target.centre_mv:.4f} mV, delay {target.delay_us:.4f} us)")


def width_error_pct(model_mv: float, fet_mv: float) -> float:
    return 100 * abs(model_mv / fet_mv - 1)


# bench

def setup_from_environment(jobs: int) -> Setup:
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")
               if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set")
    setup = Setup(
        folder=Path(os.environ["SIGNOFF_DIR"]).resolve(),
        header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        std_cells=Path(os.environ["PDK_ROOT"]) / STD_CELLS,
        vdd=float(os.environ["SIGNOFF_VDD"]),
        jobs=jobs,
    )
    for path in (setup.header, setup.netlist, setup.std_cells, setup.osdi):
        if not path.is_file():
            raise ModelError(f"{path} is missing" + (" (make model)" if path == setup.osdi else ""))
    return setup


def bench(setup: Setup, report: Callable[[str], None]) -> dict[str, float]:
    prepare(setup)

    # transistors
    fet_jobs = [Job("delay", FIT_VTH), Job("hyst", FIT_VTH), Job("iq", FIT_VTH), Job("pd", FIT_VTH)]
    fet_jobs += [Job("hyst", vth) for vth in CHECK_VTH]
    fet = {(job.bench, job.vth): found for job, found in run_all(fet_jobs, setup).items()}
    target = reading(fet["hyst", FIT_VTH], fet["delay", FIT_VTH])
    supply = Supply(fet["iq", FIT_VTH]["idd_low_na"] * 1e-9, fet["iq", FIT_VTH]["idd_high_na"] * 1e-9,
                    fet["pd", FIT_VTH]["ipd_na"] * 1e-9)

    # fit at the middle threshold
    runs = 0

    def model(window: Window) -> Reading:
        nonlocal runs
        runs += 1
        label = f"fit{runs}"
        hyst, delay = Job("hyst", FIT_VTH, window, supply, label), Job("delay", FIT_VTH, window, supply, label)
        found = run_all([hyst, delay], setup)
        return reading(found[hyst], found[delay])

    fit = search(target, model, first_guess(target), report=report)

    # model against transistors at the other thresholds, and its supply current
    checks = [Job("hyst", vth, fit.window, supply) for vth in CHECK_VTH]
    checks += [Job("iq", FIT_VTH, fit.window, supply), Job("pd", FIT_VTH, fit.window, supply)]
    checked = {(job.bench, job.vth): found for job, found in run_all(checks, setup).items()}
    for bench_name, name, expected in (("iq", "idd_low_na", supply.low), ("iq", "idd_high_na", supply.high),
                                       ("pd", "ipd_na", supply.powered_down)):
        value = checked[bench_name, FIT_VTH][name] * 1e-9
        if abs(value / expected - 1) > SUPPLY_TOLERANCE:
            raise ModelError(f"the model reads {name} {value * 1e9:.6g} nA, set to {expected * 1e9:.6g} nA")

    errors = {vth: width_error_pct(checked["hyst", vth]["width_mv"], fet["hyst", vth]["width_mv"])
              for vth in CHECK_VTH}

    printed = {
        "width_mv": fit.reading.width_mv,
        "centre_mv": fit.reading.centre_mv,
        "tau_us": fit.window.tau * 1e6,
        "vs_mv": fit.window.v_s * 1e3,
        "vos_mv": fit.window.v_os * 1e3,
        "rise_us": fit.reading.rise_us,
        "fall_us": fit.reading.fall_us,
        "hyst_err_pct": max(errors.values()),
        "fit_runs": fit.runs,
        "fet_width_mv": target.width_mv,
        "fet_centre_mv": target.centre_mv,
        "fet_delay_us": target.delay_us,
        "idd_low_na": supply.low * 1e9,
        "idd_high_na": supply.high * 1e9,
        "ipd_na": supply.powered_down * 1e9,
    }
    for vth in CHECK_VTH:
        tag = f"{vth:g}".replace(".", "")
        printed[f"width_vth{tag}_mv"] = checked["hyst", vth]["width_mv"]
        printed[f"fet_width_vth{tag}_mv"] = fet["hyst", vth]["width_mv"]
        printed[f"err_vth{tag}_pct"] = errors[vth]
    return printed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m duffel_trip.model", description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    def report(message: str) -> None:
        print(message, file=sys.stderr, flush=True)

    try:
        setup = setup_from_environment(max(1, arguments.jobs))
        printed = bench(setup, report)
    except (ModelError, OSError, ValueError) as error:
        print(f"duffel_trip.model: {error}", file=sys.stderr)
        return 1

    for name, value in printed.items():
        if not math.isfinite(value):
            print(f"duffel_trip.model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
