"""Characterisation plots, made from the CSV tables in doc/characterisation alone."""

from __future__ import annotations

import argparse
import statistics
import sys
import textwrap
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import matplotlib.ticker

from .characterise import ideal_width_mv, ideality, read_table

matplotlib.use("Agg")

CORNER_STYLE = {"tt": ("tab:blue", "o"), "ss_cold": ("tab:orange", "s"), "ff_hot": ("tab:red", "^")}
DELAY_LIMIT_US = 5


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


def footnote(figure, tables: list[Table], note: str = "") -> None:
    lines = textwrap.wrap(note, width=110)
    for table in tables:
        left_out = f" ({table.failed} failed points left out)" if table.failed else ""
        lines += textwrap.wrap(f"{table.name}: {table.command}{left_out}", width=110)
    lines.append(f"Simulated with the {tables[0].netlists.replace(', ', ' and the ')}, plotted by make plots.")
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, va="bottom", ha="left", color="0.3")


def save(figure, path: Path, lines: int) -> None:
    figure.tight_layout(rect=(0, 0.03 + 0.025 * lines, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def footnote_lines(tables: list[Table], note: str = "") -> int:
    lines = sum(len(textwrap.wrap(f"{table.name}: {table.command}", width=110)) for table in tables)
    return lines + len(textwrap.wrap(note, width=110)) + 1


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
    temperatures = table.column("temp")
    n = ideality(temperatures, table.column("width_mv"))
    line = [min(temperatures), max(temperatures)]

    def ideal(upper) -> None:
        upper.plot(line, [ideal_width_mv(t, n) for t in line], "k:", label=f"2 n U_T ln 2, n = {n:.3f} (fit)")

    window_plot(table, path, "temp", "temperature (C)", "Hysteresis against temperature, tt, 1.8 V, INM = 0.9 V", ideal)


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
    return 0


if __name__ == "__main__":
    sys.exit(main())
