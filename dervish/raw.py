"""Reader for ngspice ASCII raw files."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or not what ngspice writes."""


@dataclass
class Plot:
    title: str
    name: str
    scale: str
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise RawError(f"{self.name}: no vector {key!r}") from None

    def __contains__(self, key):
        return key.lower() in self.vectors


def _number(text, complex_values, where):
    try:
        if complex_values:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise RawError(f"{where}: cannot read {text!r} as a number") from None


def _read_plot(lines, start, path):
    header = {}
    index = start
    while index < len(lines):
        line = lines[index]
        if line.startswith("Variables:"):
            break
        if ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        index += 1
    else:
        raise RawError(f"{path}: header without a variable list")

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if count < 1 or points < 1:
        raise RawError(f"{path}: plot {header.get('Plotname')!r} is empty")
    complex_values = "complex" in header.get("Flags", "")

    names = []
    index += 1
    for _ in range(count):
        fields = lines[index].split() if index < len(lines) else []
        if len(fields) < 2:
            raise RawError(f"{path}: variable list cut short")
        names.append(fields[1].lower())
        index += 1

    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise RawError(f"{path}: no values section")
    index += 1

    tokens = []
    while index < len(lines) and len(tokens) < points * (count + 1):
        line = lines[index]
        if line.startswith(("Title:", "Plotname:", "Binary:")):
            break
        tokens.extend(line.split())
        index += 1
    if len(tokens) != points * (count + 1):
        raise RawError(f"{path}: expected {points} points of {count} values, data cut short or garbled")

    table = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: point {point} is numbered {row[0]!r}")
        for column, text in enumerate(row[1:]):
            table[point, column] = _number(text, complex_values, path)

    vectors = {}
    for column, name in enumerate(names):
        values = table[:, column]
        if column == 0 and complex_values:
            values = values.real
        vectors[name] = values
    plot = Plot(header.get("Title", ""), header.get("Plotname", ""), names[0], vectors)
    return plot, index


def read_raw(path):
    """Every plot of an ASCII raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    text = path.read_text(errors="replace")
    if "Binary:" in text:
        raise RawError(f"{path}: binary raw file, the deck must set filetype=ascii")
    lines = text.splitlines()

    plots = []
    index = 0
    while index < len(lines):
        if lines[index].startswith("Title:"):
            plot, index = _read_plot(lines, index, path)
            plots.append(plot)
        elif lines[index].strip():
            raise RawError(f"{path}: unexpected line {index + 1}: {lines[index][:60]!r}")
        else:
            index += 1
    if not plots:
        raise RawError(f"{path}: no plot found")
    return plots


def read_plot(path, name=None):
    """The one plot of a raw file, or the last whose name starts with `name`."""
    plots = read_raw(path)
    if name is not None:
        plots = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
        if not plots:
            raise RawError(f"{path}: no plot named {name!r}")
    return plots[-1]
