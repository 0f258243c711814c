"""Shared pieces of the tests: case folder, figure parsing and a raw file writer."""

from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"


def figures(stdout):
    """{name: value} from 'name = number' lines."""
    result = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            result[name.strip()] = float(value)
    return result


def plot_bytes(name, vectors, binary=True, complex_plot=None, title="onelna test case"):
    """One plot; VECTORS is a list of (name, type, values), the scale first."""
    values = [np.asarray(data) for _, _, data in vectors]
    points = values[0].size
    if complex_plot is None:
        complex_plot = any(np.iscomplexobj(data) for data in values)

    header = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {name}",
        f"Flags: {'complex' if complex_plot else 'real'}",
        f"No. Variables: {len(vectors)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{vector_name}\t{kind}" for index, (vector_name, kind, _) in enumerate(vectors)]

    if binary:
        header.append("Binary:")
        table = np.stack([data.astype(complex if complex_plot else float) for data in values], axis=1)
        if complex_plot:
            table = np.stack([table.real, table.imag], axis=2)
        return ("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes()

    header.append("Values:")
    lines = []
    for point in range(points):
        for column, data in enumerate(values):
            if complex_plot:
                number = complex(data[point])
                text = f"{number.real:.15e},{number.imag:.15e}"
            else:
                text = f"{float(data[point]):.15e}"
            lines.append(f" {point}\t{text}" if column == 0 else f"\t{text}")
        lines.append("")
    return ("\n".join(header + lines) + "\n").encode()


def write(path, plots, binary=True):
    """PLOTS is a list of (plot name, vectors) as for plot_bytes."""
    with open(path, "wb") as stream:
        for name, vectors in plots:
            stream.write(plot_bytes(name, vectors, binary))
    return path


def write_sp(path, frequency, s, binary=True):
    vectors = [("frequency", "frequency", np.asarray(frequency, dtype=complex))]
    for row in range(2):
        for column in range(2):
            vectors.append((f"S_{row + 1}_{column + 1}", "s-param", s[:, row, column]))
    return write(path, [("SP Analysis", vectors)], binary)


def write_tran(path, time, signals, binary=True):
    vectors = [("time", "time", np.asarray(time, dtype=float))]
    vectors += [(name, "voltage", np.asarray(values, dtype=float)) for name, values in signals.items()]
    return write(path, [("Transient Analysis", vectors)], binary)
