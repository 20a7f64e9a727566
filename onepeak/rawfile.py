"""Reader for ngspice raw files, binary and ASCII, with any number of plots."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    scale: str
    vectors: dict = field(default_factory=dict)


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def _read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: file ends without a newline at byte {position}, truncated")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        line, position = _read_line(data, position, path)
        if not line.strip() and not header:
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                line, position = _read_line(data, position, path)
                fields = line.split()
                if len(fields) < 3:
                    raise RawFileError(f"{path}: bad variable line {line!r}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
        elif key in ("title", "date", "plotname", "flags", "no. variables", "no. points",
                     "command", "option", "dimensions"):
            header[key] = value.strip()
        else:
            raise RawFileError(f"{path}: unexpected header line {line!r}")

    if "plotname" not in header or not names:
        raise RawFileError(f"{path}: header lacks a plot name or variables")
    points = _count(header, "no. points", path)
    flags = header.get("flags", "real").lower().split()
    complex_data = "complex" in flags

    if key == "binary":
        values, position = _binary_values(data, position, points, len(names), complex_data, path)
    else:
        values, position = _ascii_values(data, position, points, len(names), complex_data, path)

    vectors = {name: values[:, column] for column, name in enumerate(names)}
    plot = Plot(title=header.get("title", ""), name=header["plotname"], scale=names[0],
                vectors=vectors)
    return plot, position


def _count(header, key, path):
    try:
        count = int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks a valid '{key}' line") from None
    if count < 0:
        raise RawFileError(f"{path}: negative '{key}'")
    return count


def _binary_values(data, position, points, variables, complex_data, path):
    width = 2 if complex_data else 1
    size = points * variables * width * 8
    if position + size > len(data):
        raise RawFileError(
            f"{path}: truncated binary data, {len(data) - position} of {size} bytes")
    values = np.frombuffer(data, dtype="<f8", count=points * variables * width, offset=position)
    values = values.reshape(points, variables, width)
    if complex_data:
        values = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        values = values[:, :, 0].copy()
    return values, position + size


def _ascii_values(data, position, points, variables, complex_data, path):
    values = np.zeros((points, variables), dtype=complex if complex_data else float)
    for point in range(points):
        for variable in range(variables):
            line = ""
            while not line.strip():
                if position >= len(data):
                    raise RawFileError(f"{path}: truncated ASCII data at point {point}")
                line, position = _read_line(data, position, path)
            fields = line.split()
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: bad ASCII data line {line!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: bad ASCII data line {line!r}")
                text = fields[0]
            values[point, variable] = _number(text, complex_data, path)
    return values, position


def _number(text, complex_data, path):
    try:
        if complex_data:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: bad number {text!r}") from None


# Lookups

def only_plot(path, kind):
    """The one plot whose name starts with kind, in any case"""
    plots = [plot for plot in read(path) if plot.name.lower().startswith(kind)]
    if len(plots) != 1:
        raise RawFileError(f"{path} holds {len(plots)} plots of kind '{kind}', expected one")
    return plots[0]


def vector(plot, name):
    # ngspice writes a vector made by let as i(name) or v(name) when it knows its type
    for candidate in (name, f"i({name})", f"v({name})"):
        if candidate in plot.vectors:
            return plot.vectors[candidate]
    raise RawFileError(
        f"vector '{name}' missing from plot '{plot.name}' ({', '.join(plot.vectors)})")
