"""Reader for ngspice raw files, ASCII and binary."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that cannot be read whole, or a vector that it does not hold."""


_HEADER_KEYS = {
    "title", "date", "command", "option", "plotname", "flags", "no. variables",
    "no. points", "dimensions", "variables", "values", "binary",
}
_REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")
_NEXT_HEADER = re.compile(rb"^[A-Za-z]", re.MULTILINE)
_COUNT = re.compile(r"\d+")


@dataclass
class Plot:
    """One plot of a raw file: its vectors in file order, the scale first."""

    title: str
    name: str
    flags: tuple[str, ...]
    variables: list[str]
    types: list[str]
    vectors: list[np.ndarray]
    _index: dict[str, int] = field(init=False, repr=False)

    def __post_init__(self):
        self._index = {}
        for position, variable in enumerate(self.variables):
            # mark names that occur twice as ambiguous
            key = variable.lower()
            self._index[key] = -1 if key in self._index else position

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def points(self) -> int:
        return len(self.vectors[0])

    @property
    def scale(self) -> np.ndarray:
        return self.vectors[0]

    def index(self, name: str) -> int:
        """Position of a vector, by name in any case.

        A node voltage is found as `out` or `v(out)`, and a current vector
        written as `i(ileg)` is also found as `ileg`.
        """
        key = name.strip().lower()
        candidates = [key]
        node = re.fullmatch(r"v\((.+)\)", key)
        if node:
            candidates.append(node.group(1))
        else:
            candidates += [f"v({key})", f"i({key})"]

        for candidate in candidates:
            position = self._index.get(candidate)
            if position is None:
                continue
            if position < 0:
                raise RawFileError(f"plot '{self.name}': vector '{candidate}' occurs more than once")
            return position
        raise RawFileError(
            f"plot '{self.name}': no vector '{name}' (has {', '.join(self.variables)})"
        )

    def __getitem__(self, name: str) -> np.ndarray:
        return self.vectors[self.index(name)]

    def __contains__(self, name: str) -> bool:
        try:
            self.index(name)
        except RawFileError:
            return False
        return True


def read(path) -> list[Plot]:
    """Read every plot of an ngspice raw file.

    Raises RawFileError for a missing, empty, truncated or garbled file. Data
    is returned only when every plot was read whole.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror or error})") from error
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    title = ""
    while data[position:].strip():
        try:
            plot, position = _read_plot(data, position, title)
        except RawFileError as error:
            raise RawFileError(f"{path}: plot {len(plots) + 1}: {error}") from None
        title = plot.title
        plots.append(plot)
    return plots


def read_plot(path, name: str | None = None) -> Plot:
    """Read the one plot whose name starts with `name` (any case).

    Without a name the file must hold exactly one plot.
    """
    plots = read(path)
    if name is None:
        matches = plots
    else:
        matches = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if len(matches) != 1:
        wanted = "plot" if name is None else f"'{name}' plot"
        found = ", ".join(plot.name for plot in plots)
        raise RawFileError(f"{path}: expected one {wanted}, found {len(matches)} ({found})")
    return matches[0]


def _read_plot(data: bytes, position: int, title: str) -> tuple[Plot, int]:
    header: dict[str, str] = {"title": title}
    variables: list[str] = []
    types: list[str] = []

    # header lines
    while True:
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = " ".join(key.lower().split())
        if not colon or key not in _HEADER_KEYS:
            raise RawFileError(f"garbled header line '{_shorten(line)}'")

        if key in ("command", "option"):
            continue
        if key == "variables":
            _check_required(header)
            count = _count(header, "no. variables")
            first = value if value.strip() else None
            variables, types, position = _read_variables(data, position, count, first)
            continue
        if key in ("values", "binary"):
            if not variables:
                raise RawFileError(f"'{key.capitalize()}:' comes before 'Variables:'")
            if value.strip():
                raise RawFileError(f"garbled header line '{_shorten(line)}'")
            break
        if key in header and key != "title":
            raise RawFileError(f"'{key}' given twice in one header")
        header[key] = value.strip()

    flags = tuple(header["flags"].lower().split())
    unknown = set(flags) - {"real", "complex", "padded", "unpadded"}
    if unknown or ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"garbled flags '{header['flags']}'")
    if "unpadded" in flags:
        raise RawFileError("unpadded data is not supported")
    is_complex = "complex" in flags
    points = _count(header, "no. points")

    if key == "binary":
        table, position = _binary_values(data, position, points, len(variables), is_complex)
    else:
        table, position = _ascii_values(data, position, points, len(variables), is_complex)

    plot = Plot(
        title=header["title"],
        name=header["plotname"],
        flags=flags,
        variables=variables,
        types=types,
        vectors=[table[:, column].copy() for column in range(len(variables))],
    )
    return plot, position


def _next_line(data: bytes, position: int) -> tuple[str, int]:
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError("file ends inside the header")
    try:
        line = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"unreadable bytes in the header at offset {position}") from None
    return line.rstrip("\r"), end + 1


def _shorten(text: str, limit: int = 60) -> str:
    return text if len(text) <= limit else text[:limit] + "..."


def _check_required(header: dict[str, str]) -> None:
    missing = [key for key in _REQUIRED_KEYS if key not in header]
    if missing:
        raise RawFileError(f"header has no '{', '.join(missing)}' before 'Variables:'")
    if _count(header, "no. variables") < 1:
        raise RawFileError("header gives no variables")


def _count(header: dict[str, str], key: str) -> int:
    value = header[key]
    if not _COUNT.fullmatch(value):
        raise RawFileError(f"garbled '{key}' value '{_shorten(value)}'")
    return int(value)


def _read_variables(data, position, count, first_line):
    variables, types = [], []
    for number in range(count):
        if number == 0 and first_line is not None:
            line = first_line
        else:
            line, position = _next_line(data, position)
        tokens = line.split()
        if len(tokens) < 3 or tokens[0] != str(number):
            raise RawFileError(f"garbled variable line '{_shorten(line)}'")
        if any("=" not in token for token in tokens[3:]):
            raise RawFileError(f"garbled variable line '{_shorten(line)}'")
        variables.append(tokens[1])
        types.append(tokens[2])
    return variables, types, position


def _binary_values(data, position, points, variables, is_complex):
    width = 16 if is_complex else 8
    needed = points * variables * width
    available = len(data) - position
    if available < needed:
        whole = available // (variables * width)
        raise RawFileError(
            f"truncated: {available} of {needed} data bytes ({whole} whole points of {points})"
        )

    values = np.frombuffer(data, dtype="<f8", count=needed // 8, offset=position)
    if is_complex:
        table = (values[0::2] + 1j * values[1::2]).reshape(points, variables)
    else:
        table = values.reshape(points, variables)
    return table, position + needed


def _ascii_values(data, position, points, variables, is_complex):
    match = _NEXT_HEADER.search(data, position)
    end = match.start() if match else len(data)
    section = data[position:end]

    # a file cut inside its last number still splits into whole tokens
    if section.strip() and not section.endswith(b"\n"):
        raise RawFileError("truncated: the last value line is incomplete")

    tokens = section.split()
    stride = variables + 1
    expected = points * stride
    if len(tokens) < expected:
        raise RawFileError(
            f"truncated: {len(tokens)} of {expected} values ({len(tokens) // stride} whole points of {points})"
        )
    if len(tokens) > expected:
        raise RawFileError(f"{len(tokens)} values where 'No. Points' gives {expected}")

    grid = np.array(tokens, dtype=object).reshape(points, stride)
    indices = _numbers(grid[:, 0])
    if not np.array_equal(indices, np.arange(points)):
        bad = int(np.flatnonzero(indices != np.arange(points))[0])
        raise RawFileError(f"garbled point index '{grid[bad, 0].decode(errors='replace')}' at point {bad}")

    cells = grid[:, 1:].ravel()
    if is_complex:
        pairs = [cell.split(b",") for cell in cells]
        if any(len(pair) != 2 for pair in pairs):
            bad = next(cell for cell, pair in zip(cells, pairs) if len(pair) != 2)
            raise RawFileError(f"garbled complex value '{bad.decode(errors='replace')}'")
        parts = _numbers(np.array([part for pair in pairs for part in pair], dtype=object))
        table = (parts[0::2] + 1j * parts[1::2]).reshape(points, variables)
    else:
        table = _numbers(cells).reshape(points, variables)
    return table, end


def _numbers(tokens: np.ndarray) -> np.ndarray:
    try:
        return np.array(tokens.tolist(), dtype=bytes).astype(np.float64)
    except ValueError:
        for token in tokens:
            try:
                float(token)
            except ValueError:
                raise RawFileError(f"garbled number '{token.decode(errors='replace')}'") from None
        raise
