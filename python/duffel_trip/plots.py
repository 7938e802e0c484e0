"""Characterisation plots, made from the CSV tables in doc/characterisation alone."""

from __future__ import annotations

import argparse
import math
import statistics
import sys
import textwrap
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import matplotlib.ticker

from .characterise import RATIO_BY_CODE, ideal_width_mv, ideality, read_table

matplotlib.use("Agg")

CORNER_STYLE = {"tt": ("tab:blue", "o"), "ss_cold": ("tab:orange", "s"), "ff_hot": ("tab:red", "^")}
MODEL_STYLE = ("k", "D")
DELAY_LIMIT_US = 5
LINEARITY_BUDGET_PF = 0.5


class Table:
    def __init__(self, path: Path):
        self.name = path.stem
        comments, rows = read_table(path)
        if len(comments) < 2:
            raise ValueError(f"{path}: the command and netlist lines are missing")
        self.command = comments[0]
        self.netlists = comments[1].split(";")[0]
        self.rows = [row for row in rows if row["status"] == "ok"]
        self.failed = len(rows) - len(self.rows)

    def column(self, name: str, corner: str | None = None) -> list[float]:
        return [float(row[name]) for row in self.rows if corner in (None, row["corner"])]

    def corners(self) -> list[str]:
        return list(dict.fromkeys(row["corner"] for row in self.rows))


def footnote_text(tables: list[Table], note: str = "") -> list[str]:
    lines = textwrap.wrap(note, width=110)
    for table in tables:
        left_out = f" ({table.failed} failed points left out)" if table.failed else ""
        lines += textwrap.wrap(f"{table.name}: {table.command}{left_out}", width=110)
    views = list(dict.fromkeys(table.netlists for table in tables))
    if len(views) == 1:
        lines.append(f"Simulated with the {views[0].replace(', ', ' and the ')}, plotted by make plots.")
    else:
        sources = "; ".join(f"{table.name} with the {table.netlists.replace(', ', ' and the ')}" for table in tables)
        lines += textwrap.wrap(f"Simulated {sources}, plotted by make plots.", width=110)
    return lines


def footnote(figure, tables: list[Table], note: str = "") -> None:
    lines = footnote_text(tables, note)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, va="bottom", ha="left", color="0.3")


def save(figure, path: Path, lines: int) -> None:
    figure.tight_layout(rect=(0, 0.03 + 0.025 * lines, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def footnote_lines(tables: list[Table], note: str = "") -> int:
    return len(footnote_text(tables, note))


def centre_axis(axes, values: list[float]) -> None:
    # The centre moves by tens of uV, about the resolution of the static sweep,
    # so the axis spans at least 1 mV to keep that from looking like a trend.
    middle = (max(values) + min(values)) / 2
    half = max(0.5, (max(values) - min(values)) / 2 * 1.2)
    axes.set_ylim(middle - half, middle + half)


def window_plot(table: Table, path: Path, key: str, xlabel: str, title: str, extra=None) -> None:
    """Width over centre against one swept quantity; extra(upper) adds lines to the width panel."""
    values = table.column(key)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(values, table.column("width_mv"), "o-", label="V_H - V_L (static)")
    upper.plot(values, table.column("width_swept_mv"), "s--", ms=4, label="at 0.1 mV/us")
    if extra:
        extra(upper)
    upper.set_ylabel("width (mV)")
    upper.set_title(title)
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(values, table.column("centre_mv"), "o-", color="tab:green")
    centre_axis(lower, table.column("centre_mv"))
    lower.set_ylabel("centre (mV)")
    lower.set_xlabel(xlabel)
    lower.grid(alpha=0.3)
    footnote(figure, [table])
    save(figure, path, footnote_lines([table]))


def hysteresis_temperature(table: Table, path: Path) -> None:
    """Width and centre against temperature, one line per mode code."""
    codes = sorted({int(float(row["hys"])) for row in table.rows}) if "hys" in table.rows[0] else [0]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 6), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for code in codes:
        rows = [row for row in table.rows if int(float(row.get("hys", 0))) == code]
        temperatures = [float(row["temp"]) for row in rows]
        widths = [float(row["width_mv"]) for row in rows]
        n = ideality(temperatures, widths, [code] * len(rows))
        line = [min(temperatures), max(temperatures)]
        color = f"C{code}"
        upper.plot(temperatures, widths, "o-", color=color, label=f"code {code}, r_h = {RATIO_BY_CODE[code]:g}")
        upper.plot(line, [ideal_width_mv(t, n, code) for t in line], ":", color=color,
                   label=f"2 n U_T ln r_h, n = {n:.3f} (fit)")
        lower.plot(temperatures, [float(row["centre_mv"]) for row in rows], "o-", color=color)
    upper.set_ylabel("width V_H - V_L (mV)")
    upper.set_title("Hysteresis against temperature, tt, 1.8 V, INM = 0.9 V")
    upper.legend(fontsize=7, ncol=2)
    upper.grid(alpha=0.3)
    lower.set_ylabel("centre (mV)")
    lower.set_xlabel("temperature (C)")
    lower.grid(alpha=0.3)
    footnote(figure, [table])
    save(figure, path, footnote_lines([table]))


def hysteresis_threshold(table: Table, path: Path) -> None:
    window_plot(table, path, "vth", "INM (V)", "Hysteresis against threshold, tt, 1.8 V, 27 C")


def delay_overdrive(table: Table, path: Path) -> None:
    figure, axes = plt.subplots(figsize=(6, 4.4))
    for corner in table.corners():
        colour, marker = CORNER_STYLE.get(corner, ("k", "x"))
        overdrive = [1e3 * value for value in table.column("overdrive", corner)]
        axes.plot(overdrive, table.column("rise_us", corner), marker=marker, color=colour,
                  label=f"{corner} rise")
        axes.plot(overdrive, table.column("fall_us", corner), marker=marker, color=colour,
                  linestyle="--", mfc="none", label=f"{corner} fall")
    axes.axhline(DELAY_LIMIT_US, color="k", linewidth=0.8, linestyle=":", label="limit at 20 mV")
    axes.set_xscale("log")
    axes.set_xticks([5, 10, 20, 50, 100])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("overdrive beyond the static threshold (mV)")
    axes.set_ylabel("delay to OUT at VDD/2 (us)")
    axes.set_title("Delay against overdrive, INM = 0.9 V")
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    axes.grid(alpha=0.3, which="both")
    footnote(figure, [table])
    save(figure, path, footnote_lines([table]))


def supply_current(by_supply: Table, by_temperature: Table, path: Path) -> None:
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 4), sharey=True)
    for axes, table, key, label in ((left, by_supply, "vdd", "VDD (V)"),
                                    (right, by_temperature, "temp", "temperature (C)")):
        axes.plot(table.column(key), table.column("idd_low_na"), "o-", label="OUT low")
        axes.plot(table.column(key), table.column("idd_high_na"), "s-", label="OUT high")
        axes.set_xlabel(label)
        axes.grid(alpha=0.3)
    left.set_ylabel("supply current (nA)")
    left.set_title("tt, 27 C", fontsize=9)
    right.set_title("tt, 1.8 V", fontsize=9)
    left.legend(fontsize=8)
    figure.suptitle("Supply current enabled, INP 100 mV from INM = 0.9 V")
    note = ("ngspice drops the temperature coefficient of res_xhigh_po, so IBIAS and the supply "
            "current here miss the bias resistor's drift with temperature.")
    footnote(figure, [by_supply, by_temperature], note)
    save(figure, path, footnote_lines([by_supply, by_temperature], note))


def powerdown_current(table: Table, path: Path) -> None:
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in table.corners():
        colour, marker = CORNER_STYLE.get(corner, ("k", "x"))
        axes.plot(table.column("temp", corner), table.column("ipd_na", corner), marker=marker,
                  color=colour, label=f"{corner} process and passives")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("supply current in power-down (nA)")
    axes.set_title("Power-down current at 1.98 V, PD asserted with OUT high")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    note = ("About half of this current is ngspice's gmin of 1e-12 S across each junction. A copy of "
            "the ff_hot run deck at 70 C with gmin = 1e-15 read 0.095 nA against 0.197 nA.")
    footnote(figure, [table], note)
    save(figure, path, footnote_lines([table], note))


def offset_histogram(large: Table, small: Table, path: Path) -> None:
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 4))
    for axes, name, label in ((left, "centre_mv", "window centre (mV)"),
                              (right, "width_mv", "window width (mV)")):
        values = large.column(name)
        few = small.column(name)
        axes.hist(values, bins=20, color="tab:blue", alpha=0.75,
                  label=f"{len(values)} samples, sigma {statistics.stdev(values):.2f} mV")
        axes.hist(few, bins=20, histtype="step", color="tab:red",
                  label=f"{len(few)} samples, sigma {statistics.stdev(few):.2f} mV")
        axes.set_xlabel(label)
        axes.legend(fontsize=7)
        axes.grid(alpha=0.3)
    left.set_ylabel("samples")
    figure.suptitle("Mismatch at tt, INM = 0.9 V")
    footnote(figure, [large, small])
    save(figure, path, footnote_lines([large, small]))


def line_error_pf(capacitances: list[float], periods: list[float]) -> list[float]:
    """C_S read from each period by the line through the end points of the sweep, less the true C_S."""
    if len(capacitances) != len(periods) or len(capacitances) < 3:
        raise ValueError(f"{len(capacitances)} capacitors and {len(periods)} periods give no line to read by")
    pairs = sorted(zip(capacitances, periods))
    (c_low, t_low), (c_high, t_high) = pairs[0], pairs[-1]
    if not t_high > t_low:
        raise ValueError(f"the period does not grow from {c_low:g} to {c_high:g} pF")
    scale = (c_high - c_low) / (t_high - t_low)
    return [c_low + (period - t_low) * scale - capacitance for capacitance, period in zip(capacitances, periods)]


def power_law_exponent(rates: list[float], delays: list[float]) -> float:
    """Exponent p of delay = a rate^p, fitted by least squares on log axes."""
    if len(rates) != len(delays) or len(rates) < 2:
        raise ValueError(f"{len(rates)} rates and {len(delays)} delays give no fit")
    if min(rates) <= 0 or min(delays) <= 0:
        raise ValueError("a rate or delay is not positive")
    xs = [math.log(rate) for rate in rates]
    ys = [math.log(delay) for delay in delays]
    x_mean, y_mean = statistics.mean(xs), statistics.mean(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("every rate is the same")
    return sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread


def cf_period(transistors: Table, model: Table, path: Path) -> None:
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.6), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    curves = [(transistors, corner, *CORNER_STYLE.get(corner, ("k", "x")), "-", corner)
              for corner in transistors.corners()]
    curves += [(model, corner, *MODEL_STYLE, "--", f"model, ideal pump, {corner}") for corner in model.corners()]
    for table, corner, colour, marker, line, label in curves:
        capacitances = table.column("cs", corner)
        periods = table.column("period_us", corner)
        upper.plot(capacitances, periods, marker=marker, color=colour, linestyle=line, label=label)
        lower.plot(capacitances, line_error_pf(capacitances, periods), marker=marker, color=colour,
                   linestyle=line)
    for limit in (-LINEARITY_BUDGET_PF, LINEARITY_BUDGET_PF):
        lower.axhline(limit, color="k", linewidth=0.8, linestyle=":")
    upper.set_ylabel("period (us)")
    upper.set_title("C-to-F oscillator, period against C_S, INM = 0.9 V")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.set_ylabel("C_S read - C_S (pF)")
    lower.set_xlabel("sensor capacitance C_S (pF)")
    lower.grid(alpha=0.3)
    note = ("Lower panel: C_S read from T by the line through T at the smallest and largest C_S of each curve, "
            f"against the linearity budget of {LINEARITY_BUDGET_PF:g} pF.")
    footnote(figure, [transistors, model], note)
    save(figure, path, footnote_lines([transistors, model], note))


def ramp_delay(table: Table, path: Path) -> None:
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 4.2), sharex=True)
    for corner in table.corners():
        colour, marker = CORNER_STYLE.get(corner, ("k", "x"))
        rates = table.column("rate", corner)
        for edge, line, fill in (("rise", "-", None), ("fall", "--", "none")):
            delays = table.column(f"{edge}_us", corner)
            exponent = power_law_exponent(rates, delays)
            left.plot(rates, delays, marker=marker, color=colour, linestyle=line, mfc=fill,
                      label=f"{corner} {edge}, rate^{exponent:.2f}")
            right.plot(rates, table.column(f"{edge}_overshoot_mv", corner), marker=marker, color=colour,
                       linestyle=line, mfc=fill)
    for axes in (left, right):
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.set_xticks([0.1, 0.25, 0.5, 1, 2, 5])
        axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 3, 4, 5, 6, 8)))
        axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
        axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axes.set_xlabel("ramp rate at INP (mV/us)")
        axes.grid(alpha=0.3, which="both")
    left.set_ylabel("delay to OUT at VDD/2 (us)")
    right.set_ylabel("overshoot past the threshold (mV)")
    left.legend(fontsize=6.5)
    figure.suptitle("Comparator delay against ramp rate, INM = 0.9 V")
    note = ("INP ramps at the rate through 1 MOhm into 10 pF, and the delay runs from INP crossing the static "
            "threshold (read at 0.01 mV/us, 2 us before OUT switches) to OUT at VDD/2. The overshoot is the "
            "slope at the node times the delay.")
    footnote(figure, [table], note)
    save(figure, path, footnote_lines([table], note))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=Path("doc/characterisation"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args(argv)

    def table(name: str) -> Table:
        return Table(arguments.tables / f"{name}.csv")

    arguments.out.mkdir(parents=True, exist_ok=True)
    hysteresis_temperature(table("hyst_temperature"), arguments.out / "hysteresis_temperature.png")
    hysteresis_threshold(table("hyst_threshold"), arguments.out / "hysteresis_threshold.png")
    delay_overdrive(table("delay_overdrive"), arguments.out / "delay_overdrive.png")
    supply_current(table("supply_voltage"), table("supply_temperature"), arguments.out / "supply_current.png")
    powerdown_current(table("powerdown_temperature"), arguments.out / "powerdown_current.png")
    offset_histogram(table("offset_200"), table("offset_30"), arguments.out / "offset_histogram.png")
    cf_period(table("cf_period"), table("cf_period_model"), arguments.out / "cf_period.png")
    ramp_delay(table("ramp_delay"), arguments.out / "ramp_delay.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
