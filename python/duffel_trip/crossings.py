"""Table of the crossing runs, set from what signoff sim printed for each corner."""

from __future__ import annotations

import argparse
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROW_LINE = re.compile(r"^row (?P<name>[\w.-]+), (?P<status>[^:]+): (?P<detail>.*)$")
JUDGED = re.compile(r"^(?P<value>\S+) (?:(?P<unit>[^(]*?) )?\((?P<limit>[^)]*)\) at (?P<where>[^;]*)")


@dataclass
class Row:
    name: str
    bench: str
    stretch: bool
    own: bool


@dataclass
class Result:
    corner: str
    row: Row
    status: str
    value: str = ""
    unit: str = ""
    limit: str = ""
    at: str = ""
    detail: str = ""

    @property
    def passed(self) -> bool:
        return self.status.startswith("met")

    @property
    def binding_failure(self) -> bool:
        return not self.passed and not self.row.stretch


def load_config(path: Path, root: Path) -> list[dict]:
    """The file and everything that it includes, outermost first."""
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    data["_locked"] = path.name.endswith(".limits.toml")
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    files = [data]
    for name in included:
        files += load_config(root / name, root)
    return files


def judged_rows(files: list[dict], benches: list[str]) -> list[Row]:
    """Rows that signoff sim judges for these benches with no mismatch samples."""
    rows = []
    for data in files:
        for spec in data.get("spec", []):
            bench = spec["figure"].split(".")[0]
            if bench in benches and "samples" not in spec:
                rows.append(Row(spec["name"], bench, bool(spec.get("stretch", False)), not data["_locked"]))
    order = {bench: index for index, bench in enumerate(benches)}
    return sorted(rows, key=lambda row: order[row.bench])


def parse_log(text: str, corner: str, rows: list[Row]) -> list[Result]:
    by_name = {row.name: row for row in rows}
    found = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if not match or match["name"] not in by_name:
            continue
        result = Result(corner, by_name[match["name"]], match["status"].strip())
        judged = JUDGED.match(match["detail"])
        if judged:
            result.value = judged["value"]
            result.unit = (judged["unit"] or "").strip()
            result.limit = judged["limit"]
            result.at = judged["where"].strip().removeprefix(corner).strip()
        else:
            result.detail = match["detail"].strip()
        found[result.row.name] = result

    results = []
    for row in rows:
        if row.name in found:
            results.append(found[row.name])
        else:
            results.append(Result(corner, row, "no result", detail="signoff sim printed no line for this row"))
    return results


def read_corner(runs: Path, corner: str, rows: list[Row]) -> tuple[list[Result], int | None, set[str]]:
    log = runs / f"{corner}.log"
    status_file = runs / f"{corner}.rc"
    if not log.is_file():
        missing = [Result(corner, row, "no result", detail=f"{log} is missing") for row in rows]
        return missing, None, set()

    exit_status = None
    if status_file.is_file():
        text = status_file.read_text().strip()
        exit_status = int(text) if text.lstrip("-").isdigit() else None

    text = log.read_text(errors="replace")
    schematic = set()
    for match in re.finditer(r"Schematic of ([^;]+);", text):
        schematic |= {name.strip() for name in match.group(1).split(",")}

    return parse_log(text, corner, rows), exit_status, schematic


def figure(value: str) -> str:
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


def table(header: list[str], lines: list[list[str]]) -> list[str]:
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def text(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, text(header), rule, *[text(cells) for cells in lines], rule]


def paragraph(text: str) -> list[str]:
    return textwrap.wrap(" ".join(text.split()), width=76, break_on_hyphens=False) + [""]


def source_words(schematic: set[str], cells: list[str]) -> str:
    # signoff sim names the cells it ran from their schematics; the others are extracted
    drawn = [cell for cell in cells if cell not in schematic]
    kept = [cell for cell in cells if cell in schematic]
    if not drawn:
        return f"the schematic netlists of {' and '.join(cells)}"
    if not kept:
        return f"the extracted layouts of {' and '.join(cells)}"
    return f"the schematic of {' and '.join(kept)} and the extracted layout of {' and '.join(drawn)}"


def defined_corners(files: list[dict]) -> dict[str, dict]:
    """Corners of the file and of everything that it includes, by name."""
    return {corner["name"]: corner for data in files for corner in data.get("corner", [])}


def corner_table(files: list[dict], corners: list[str]) -> list[str]:
    defined = defined_corners(files)
    lines = []
    for name in corners:
        corner = defined[name]
        passives = f"{corner.get('res', 'typical')} R, {corner.get('cap', 'typical')} C"
        lines.append([name, corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}", passives])
    return table(["corner", "process", "VDD (V)", "temp (C)", "passives"], lines)


def document(config: str, command: str, files: list[dict], cells: list[str], corners: list[str],
             results: list[Result], exits: dict[str, int | None], netlists: set[str],
             others: list[str], runs: Path) -> str:
    lines = ["Crossing corners", "================", ""]
    lines += paragraph(f"Generated by ``make crossings`` from {source_words(netlists, cells)}. "
                       "Each corner was run with::")
    lines += [f"    {command}", ""]
    lines += paragraph(f"""
        CI holds the configuration's rows at tt, ss_cold and ff_hot. The specification's
        ranges also allow the crossings below, where process and temperature pull one way
        and the supply or the passives pull the other. We run each block's shortest benches
        there once, outside CI, before the corners count as closed. The corners are defined
        in ``{config}``, which takes its cells, benches and rows from the CI configuration.
        """)
    lines += corner_table(files, corners)
    lines += ["", "Results", "-------", ""]
    lines += paragraph("""
        Each line gives the worst value of a row at one crossing, with the status that
        signoff printed for it. Where a row runs at several thresholds, ``at`` names the
        INM (in volts) of the worst value. A blank ``at`` means the bench's own parameters.
        """)

    body = []
    for result in results:
        worst = f"{figure(result.value)} {result.unit}".strip() if result.value else "none"
        status = result.status + (" (stretch)" if result.row.stretch else "")
        body.append([result.row.bench, result.row.name, result.limit, result.corner,
                     worst, result.at, status])
    lines += table(["bench", "row", "limit", "crossing", "worst", "at", "status"], body)

    failed = [result for result in results if result.detail]
    broken = {corner: status for corner, status in exits.items() if status != 0}
    if failed or broken:
        lines += ["", "Failed runs", "-----------", ""]
        for corner, status in broken.items():
            said = "left no exit status" if status is None else f"exited with {status}"
            lines.append(f"* At {corner}, signoff sim {said} (log in {runs / corner}.log).")
        for result in failed:
            lines.append(f"* {result.row.name} at {result.corner}: {result.detail}")

    lines += ["", "Notes", "-----", ""]
    missed = [result for result in results if result.binding_failure]
    if missed:
        names = ", ".join(f"{result.row.name} at {result.corner}" for result in missed)
        lines += paragraph(f"The binding rows not met at a crossing are {names}.")
    else:
        lines += paragraph("Every binding row was met at every crossing.")

    own = sorted({result.row.name for result in results if result.row.own})
    if own and len(own) == len({result.row.name for result in results}):
        lines += paragraph("Every row here is the project's own, from the CI configuration.")
    elif len(own) == 1:
        lines += paragraph(f"The row {own[0]} is the project's own, from the CI configuration. "
                           "The others are the specification's.")
    elif own:
        lines += paragraph(f"The rows {', '.join(own)} are the project's own, from the CI "
                           "configuration. The others are the specification's.")
    stretch = sorted({result.row.name for result in results if result.row.stretch})
    if stretch:
        lines += paragraph(f"""
            The stretch rows ({', '.join(stretch)}) are set at typical only. They appear
            here because ``--corner`` replaces each row's own corners, and they gate nothing.
            """)
    lines += paragraph("""
        Rows with mismatch samples are left out by ``--samples 0``. ngspice drops the temperature coefficient of
        res_xhigh_po, so the bias resistor moves here with the res corner alone.
        """)
    if others:
        lines += paragraph(f"The other benches ({', '.join(others)}) are not run at the crossings.")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, type=Path)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    files = load_config(root / arguments.config, root)
    benches = arguments.benches.split()
    defined = defined_corners(files)
    unknown = [corner for corner in arguments.corners if corner not in defined]
    if unknown:
        print(f"crossings: {arguments.config} defines no corner {', '.join(unknown)}", file=sys.stderr)
        return 2

    cells = []
    for data in files:
        cells += data.get("library", {}).get("cells", [])
    rows = judged_rows(files, benches)
    others = [bench["name"] for data in files for bench in data.get("bench", []) if bench["name"] not in benches]
    if not rows:
        print(f"crossings: no rows of {arguments.config} belong to {' '.join(benches)}", file=sys.stderr)
        return 2

    results, exits, netlists = [], {}, set()
    for corner in arguments.corners:
        corner_results, exit_status, corner_netlists = read_corner(arguments.runs, corner, rows)
        results += corner_results
        exits[corner] = exit_status
        netlists |= corner_netlists

    rank = {row.name: index for index, row in enumerate(rows)}
    results.sort(key=lambda result: rank[result.row.name])
    sys.stdout.write(document(arguments.config, arguments.command, files, cells, arguments.corners,
                              results, exits, netlists, others, arguments.runs))

    if any(status != 0 for status in exits.values()):
        return 1
    return 1 if any(result.binding_failure for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
