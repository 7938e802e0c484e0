import numpy as np
import pytest


def _variable_type(name):
    lowered = name.lower()
    if lowered in ("time", "frequency"):
        return lowered
    return "current" if lowered.startswith("i(") else "voltage"


def write_raw(path, plots, binary=True, title="duffel-trip test"):
    """Write plots as ngspice does, padded and little-endian.

    `plots` is a list of (plotname, {name: array}) with the scale first.
    A plot with any complex array is written complex.
    """
    with open(path, "wb") as stream:
        for plotname, vectors in plots:
            names = list(vectors)
            is_complex = any(np.iscomplexobj(value) for value in vectors.values())
            kind = complex if is_complex else float
            table = np.column_stack([np.asarray(vectors[name], dtype=kind) for name in names])

            header = [
                f"Title: {title}",
                "Date: Thu Jan  1 00:00:00  1970",
                f"Plotname: {plotname}",
                f"Flags: {'complex' if is_complex else 'real'}",
                f"No. Variables: {len(names)}",
                f"No. Points: {len(table)}",
                "Variables:",
            ]
            header += [f"\t{number}\t{name}\t{_variable_type(name)}" for number, name in enumerate(names)]
            header.append("Binary:" if binary else "Values:")
            stream.write(("\n".join(header) + "\n").encode("ascii"))

            if binary:
                if is_complex:
                    table = np.stack([table.real, table.imag], axis=-1)
                stream.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
                continue

            lines = []
            for number, row in enumerate(table):
                if is_complex:
                    cells = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
                else:
                    cells = [f"{value:.15e}" for value in row]
                lines.append(f" {number}\t" + "\n\t".join(cells) + "\n\n")
            stream.write("".join(lines).encode("ascii"))
    return path


@pytest.fixture
def raw_writer():
    return write_raw
