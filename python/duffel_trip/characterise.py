"""CSV tables of the characterisation sweeps, read from what signoff sim printed."""

from __future__ import annotations

import argparse
import csv
import io
import itertools
import math
import re
import shlex
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .crossings import load_config
from .measure import NUMBER

# figures kept from each bench, in column order
FIGURES = {
    "hyst": ["vh_mv", "vl_mv", "width_mv", "centre_mv", "width_swept_mv"],
    "delay": ["rise_us", "fall_us"],
    "iq": ["idd_low_na", "idd_high_na", "idd_na"],
    "pd": ["ipd_na"],
    "wakeup": ["wake_us", "pd_entry_us"],
    "osc": ["period_us", "duty_pct", "first_edge_us", "periods", "idd_na", "swing_mv", "rate_up_mv_us",
            "rate_down_mv_us"],
    "model_osc": ["period_us", "duty_pct", "first_edge_us", "periods", "swing_mv", "rate_up_mv_us",
                  "rate_down_mv_us"],
    "ramp_delay": ["vh_mv", "vl_mv", "rise_us", "fall_us", "rise_overshoot_mv", "fall_overshoot_mv",
                   "rise_slope_mv_us", "fall_slope_mv_us"],
}

# ramp_delay drives the comparator macro alone, although its configuration lists dt_osc
BENCH_CELLS = {"ramp_delay": ["dt_bias", "dt_core"]}

# benches that simulate no listed cell
BENCH_VIEWS = {"model_osc": "duffel_trip_va model (fit at tt) with an ideal pump"}

# The decks print these values when OUT never switched, so that their rows fail.
NOT_MEASURED = {
    "hyst": {"centre_mv": 1000.0},
    "delay": {"rise_us": 1000.0, "fall_us": 1000.0},
    "wakeup": {"wake_us": 1000.0, "pd_entry_us": 1000.0},
}

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
PAIR = re.compile(rf"(\w+)=({NUMBER}(?:\.\.{NUMBER})?(?:\(sigma {NUMBER}\))?)(?:, |$)")
LOG_FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")


class CharacteriseError(ValueError):
    """A command or a log that the tables can't be made from."""


@dataclass
class Sweep:
    config: str
    bench: str
    corners: list[str]
    at: dict[str, list[float]]
    samples: int
    out: str

    def points(self) -> list[tuple[str, tuple]]:
        """Every corner and combination of --at values, as signoff sim runs them."""
        names = sorted(self.at)
        grid = itertools.product(*(self.at[name] for name in names))
        combinations = [tuple(zip(names, values)) for values in grid]
        return [(corner, combination) for corner in self.corners for combination in combinations]


@dataclass
class Point:
    corner: str
    conditions: tuple
    figures: dict[str, float] = field(default_factory=dict)
    failure: str = ""

    @property
    def failed(self) -> bool:
        return bool(self.failure)


def parse_command(command: str) -> Sweep:
    words = shlex.split(command)
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise CharacteriseError(f"not a signoff sim command: {command}")
    config, bench = words[2], words[3]
    if bench not in FIGURES:
        raise CharacteriseError(f"no figures are kept for bench {bench}")

    corners, at, samples, out = [], {}, 0, ""
    options = iter(words[4:])
    for word in options:
        if word.startswith("-") and word != "--schematic":
            try:
                value = next(options)
            except StopIteration:
                raise CharacteriseError(f"{word} has no value in: {command}") from None
        if word == "--corner":
            corners += value.split(",")
        elif word == "--at":
            name, _, values = value.partition("=")
            at[name] = [float(text) for text in values.split(",")]
        elif word == "--samples":
            samples = int(value)
        elif word == "--out":
            out = value
        elif word in ("-j", "-D", "--seed", "--schematic"):
            pass
        else:
            raise CharacteriseError(f"{word} is not read here: {command}")
    if not corners:
        raise CharacteriseError(f"the command names no --corner: {command}")
    if samples and not out:
        raise CharacteriseError(f"a mismatch run needs --out to find its samples: {command}")
    return Sweep(config, bench, corners, at, samples, out)


def parse_value(text: str) -> float:
    """A printed figure, refused when it was printed several times in one run."""
    if ".." in text:
        raise CharacteriseError(f"several values ({text})")
    return float(text)


def parse_figures(body: str) -> dict[str, str] | None:
    """name=value pairs of one printed line, or None when the line holds something else."""
    pairs = PAIR.findall(body)
    if not pairs or ", ".join(f"{name}={value}" for name, value in pairs) != body.strip():
        return None
    return dict(pairs)


def parse_log(text: str, sweep: Sweep) -> dict[tuple, Point]:
    """The points of the sweep's bench that the log prints, keyed as Sweep.points."""
    found = {}
    for line in text.splitlines():
        head, separator, body = line.partition(": ")
        words = head.split()
        if not separator or len(words) < 2 or words[0] != sweep.bench or words[1] not in sweep.corners:
            continue
        if any("=" not in word for word in words[2:]):
            continue
        try:
            conditions = tuple(sorted((name, float(value))
                                      for name, value in (word.split("=", 1) for word in words[2:])))
        except ValueError:
            continue
        point = Point(words[1], conditions)
        pairs = parse_figures(body)
        if pairs is None:
            point.failure = " ".join(body.split())
        else:
            point.figures, point.failure = judge(sweep.bench, pairs)
        found[(point.corner, conditions)] = point
    return found


def judge(bench: str, pairs: dict[str, str]) -> tuple[dict[str, float], str]:
    figures, problems = {}, []
    for name in FIGURES[bench]:
        if name not in pairs:
            problems.append(f"{name} not printed")
            continue
        try:
            value = parse_value(pairs[name])
        except (CharacteriseError, ValueError) as error:
            problems.append(f"{name} {error}")
            continue
        figures[name] = value
        if not math.isfinite(value):
            problems.append(f"{name} is {value}")
        elif NOT_MEASURED.get(bench, {}).get(name) == value:
            problems.append(f"{name} not measured")
    return figures, "; ".join(problems)


def sweep_points(sweep: Sweep, text: str | None) -> list[Point]:
    found = parse_log(text, sweep) if text is not None else {}
    points = []
    for corner, conditions in sweep.points():
        point = found.get((corner, conditions))
        if point is None:
            reason = "no log" if text is None else "no result printed"
            point = Point(corner, conditions, failure=reason)
        points.append(point)
    return points


def read_run_log(path: Path) -> dict[str, str]:
    """name = value lines of one ngspice run, the last of each name."""
    pairs = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LOG_FIGURE.match(line.strip())
        if match:
            pairs[match[1]] = match[2]
    return pairs


def sample_points(sweep: Sweep, root: Path) -> list[Point]:
    points = []
    for corner in sweep.corners:
        for sample in range(1, sweep.samples + 1):
            point = Point(corner, (("sample", sample),))
            log = root / sweep.out / "spec" / sweep.bench / f"{corner}_sample_{sample}" / "run.log"
            if not log.is_file():
                point.failure = "no run log"
            else:
                point.figures, point.failure = judge(sweep.bench, read_run_log(log))
            points.append(point)
    return points


# r_h of each mode code: cross units over diode units
RATIO_BY_CODE = {0: 2.0, 1: 1.5, 2: 3.0, 3: 4.0}


def ideality(temperatures_c: list[float], widths_mv: list[float], codes: list[int] | None = None) -> float:
    """n of the ideal width 2 n U_T ln r_h, fitted through the origin over every code given (code 0 unless told)."""
    codes = codes or [0] * len(temperatures_c)
    slopes = [ideal_width_mv(temperature, 1.0, code) for temperature, code in zip(temperatures_c, codes)]
    if not slopes:
        raise CharacteriseError("no widths to fit")
    return sum(s * w for s, w in zip(slopes, widths_mv)) / sum(s * s for s in slopes)


def ideal_width_mv(temperature_c: float, n: float, code: int = 0) -> float:
    ratio = RATIO_BY_CODE[code]
    return 2 * n * BOLTZMANN_OVER_Q * (temperature_c + KELVIN) * math.log(ratio) * 1e3


def netlist_words(text: str | None, cells: list[str]) -> str:
    """Which listed cells were simulated from their schematics, from signoff sim's note."""
    if text is None:
        return "no log"
    schematic = set()
    for match in re.finditer(r"Schematic of ([^;]+);", text):
        schematic |= {name.strip() for name in match.group(1).split(",")}
    return ", ".join(f"{cell} schematic" if cell in schematic else f"extracted {cell}" for cell in cells)


def number(value: float) -> str:
    return f"{value:.6g}"


def table(sweep: Sweep, points: list[Point], command: str, netlists: str,
          exit_status: str) -> str:
    stream = io.StringIO()
    stream.write(f"# {command}\n")
    stream.write(f"# {netlists}; signoff sim exit status {exit_status}; written by make characterise\n")

    figures = FIGURES[sweep.bench]
    keys = ["sample"] if sweep.samples else sorted(sweep.at)
    ideal = sweep.bench == "hyst" and "temp" in sweep.at and not sweep.samples

    def code(point: Point) -> int:
        return int(dict(point.conditions).get("hys", 0))

    if ideal:
        good = [point for point in points if not point.failed]
        ideality_by_code = {}
        for value in sorted({code(point) for point in good}):
            same = [point for point in good if code(point) == value]
            ideality_by_code[value] = ideality([dict(point.conditions)["temp"] for point in same],
                                               [point.figures["width_mv"] for point in same], [value] * len(same))
        if "hys" in sweep.at:
            fits = ", ".join(f"code {value} (r_h {RATIO_BY_CODE[value]:g}) n = {n:.4g}"
                             for value, n in ideality_by_code.items())
            stream.write(f"# ideal_width_mv is 2 n U_T ln r_h, n fitted through the origin to width_mv for each code: {fits}\n")
        else:
            n = ideality_by_code.get(0, math.nan)
            stream.write(f"# ideal_width_mv is 2 n U_T ln 2 with n = {n:.4g}, fitted through the origin to width_mv\n")

    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["corner", *keys, *figures, *(["ideal_width_mv"] if ideal else []), "status", "note"])
    for point in points:
        conditions = dict(point.conditions)
        cells = [point.corner]
        cells += [str(conditions[key]) if key == "sample" else number(conditions[key]) for key in keys]
        cells += [number(point.figures[name]) if name in point.figures else "" for name in figures]
        if ideal:
            n = ideality_by_code.get(code(point), math.nan)
            cells.append(number(ideal_width_mv(conditions["temp"], n, code(point))) if math.isfinite(n) else "")
        cells += ["failed" if point.failed else "ok", point.failure]
        writer.writerow(cells)
    return stream.getvalue()


def read_table(path: Path) -> tuple[list[str], list[dict[str, str]]]:
    """Comment lines (without '# ') and rows of a table written here."""
    comments, body = [], []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            comments.append(line[1:].strip())
        else:
            body.append(line)
    return comments, list(csv.DictReader(body))


def sigma_table(paths: list[Path], command: str) -> str:
    """Mean and sigma of the centre and width in each mismatch table."""
    stream = io.StringIO()
    stream.write(f"# {command}\n")
    stream.write("# sigma with n - 1, as signoff computes it; the uncertainty of a sigma is 1/sqrt(2 (N - 1)); "
                 "written by make characterise\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["table", "samples", "failed", "centre_mean_mv", "centre_sigma_mv",
                     "width_mean_mv", "width_sigma_mv", "width_min_mv", "sigma_uncertainty_pct"])
    for path in paths:
        _, rows = read_table(path)
        good = [row for row in rows if row["status"] == "ok"]
        if len(good) < 2:
            raise CharacteriseError(f"{path}: fewer than two samples were measured")
        centres = [float(row["centre_mv"]) for row in good]
        widths = [float(row["width_mv"]) for row in good]
        writer.writerow([path.name, len(rows), len(rows) - len(good),
                         number(statistics.mean(centres)), number(statistics.stdev(centres)),
                         number(statistics.mean(widths)), number(statistics.stdev(widths)),
                         number(min(widths)), number(100 / math.sqrt(2 * (len(good) - 1)))])
    return stream.getvalue()


# what the macro itself puts on CS (cs_capacitance of signoff/duffel_trip_cf.toml)
CS_OWN_PF = 0.12


def log_interpolate(x: float, xs: list[float], ys: list[float]) -> float:
    """y at x on straight lines between the points in log-log, extended from the end pairs."""
    if len(xs) < 2 or any(value <= 0 for value in [x, *xs, *ys]):
        raise CharacteriseError("log interpolation needs two or more positive points")
    points = sorted(zip(xs, ys))
    logs = [(math.log(a), math.log(b)) for a, b in points]
    target = math.log(x)
    index = 0
    while index < len(logs) - 2 and target > logs[index + 1][0]:
        index += 1
    (x0, y0), (x1, y1) = logs[index], logs[index + 1]
    return math.exp(y0 + (target - x0) * (y1 - y0) / (x1 - x0))


def terms_table(periods: Path, delays: Path, command: str) -> str:
    """The terms of T = C W (1/I_up + 1/I_dn) + 2 (t_r + t_f) at each corner and capacitor.

    I is (C_S + the macro's own) times the slope of CS, the window W is the
    static one of the ramp_delay table, the delay term is what T leaves over
    W (1/r_up + 1/r_dn), and 2 (t_r + t_f) is read from the ramp_delay table
    at the oscillator's own ramp rate, so that the two can be compared.
    """
    _, period_rows = read_table(periods)
    _, delay_rows = read_table(delays)
    stream = io.StringIO()
    stream.write(f"# {command}\n")
    stream.write(f"# I = (C_S + {CS_OWN_PF:g} pF) x slope of CS; from {periods.name} and {delays.name}; "
                 "written by make characterise\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["corner", "cs", "period_us", "window_mv", "i_up_na", "i_down_na", "window_term_us",
                     "delay_term_us", "ramp_delay_term_us"])
    for row in period_rows:
        if row["status"] != "ok":
            raise CharacteriseError(f"{periods}: {row['corner']} at {row['cs']} pF was not measured")
        ramps = [line for line in delay_rows if line["corner"] == row["corner"] and line["status"] == "ok"]
        if len(ramps) < 2:
            raise CharacteriseError(f"{delays}: fewer than two ramp rates at {row['corner']}")
        window = statistics.mean(float(line["vh_mv"]) - float(line["vl_mv"]) for line in ramps)
        up, down = float(row["rate_up_mv_us"]), float(row["rate_down_mv_us"])
        capacitance = float(row["cs"]) + CS_OWN_PF
        window_term = window / up + window / down
        both = [float(line["rise_us"]) + float(line["fall_us"]) for line in ramps]
        ramp_term = 2 * log_interpolate((up + down) / 2, [float(line["rate"]) for line in ramps], both)
        writer.writerow([row["corner"], row["cs"], row["period_us"], number(window), number(capacitance * up),
                         number(capacitance * down), number(window_term),
                         number(float(row["period_us"]) - window_term), number(ramp_term)])
    return stream.getvalue()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    run = commands.add_parser("run", help="one table from a signoff sim log")
    run.add_argument("--command", required=True, help="the signoff sim command that was run")
    run.add_argument("--log", required=True, type=Path)
    run.add_argument("--status", type=Path, help="file holding its exit status")
    sigma = commands.add_parser("sigma", help="sigma of the mismatch tables")
    sigma.add_argument("tables", nargs="+", type=Path)
    terms = commands.add_parser("terms", help="terms of the oscillator's period")
    terms.add_argument("periods", type=Path)
    terms.add_argument("delays", type=Path)
    arguments = parser.parse_args(argv)

    if arguments.action == "sigma":
        command = "python -m duffel_trip.characterise sigma " + " ".join(map(str, arguments.tables))
        sys.stdout.write(sigma_table(arguments.tables, command))
        return 0
    if arguments.action == "terms":
        command = f"python -m duffel_trip.characterise terms {arguments.periods} {arguments.delays}"
        sys.stdout.write(terms_table(arguments.periods, arguments.delays, command))
        return 0

    sweep = parse_command(arguments.command)
    root = Path.cwd()
    cells = []
    for data in load_config(root / sweep.config, root):
        cells += data.get("library", {}).get("cells", [])
    cells = BENCH_CELLS.get(sweep.bench, cells)

    text = arguments.log.read_text(errors="replace") if arguments.log.is_file() else None
    exit_status = "unknown"
    if arguments.status and arguments.status.is_file():
        exit_status = arguments.status.read_text().strip() or "unknown"

    if sweep.samples:
        points = sample_points(sweep, root)
    else:
        points = sweep_points(sweep, text)
    netlists = BENCH_VIEWS.get(sweep.bench) or netlist_words(text, cells)
    sys.stdout.write(table(sweep, points, arguments.command, netlists, exit_status))

    failed = [point for point in points if point.failed]
    for point in failed:
        where = " ".join(f"{name}={value:g}" for name, value in point.conditions)
        print(f"characterise: {sweep.bench} {point.corner} {where}: {point.failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
