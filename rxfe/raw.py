from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            known = ", ".join(sorted(self.vectors))
            raise RawFileError(f"plot '{self.name}' has no vector {name} (it has {known})")
        return self.vectors[key]

    @property
    def scale(self):
        return next(iter(self.vectors.values()))


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"raw file {path} is missing")
    data = path.read_bytes()
    if not data:
        raise RawFileError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"raw file {path} holds no plot")
    return plots


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"raw file {path} ends inside a header")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"raw file {path} ends inside the variable list")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"raw file {path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        if not value and key not in ("title",):
            raise RawFileError(f"raw file {path}: unexpected header line '{line}'")
        header[key] = value.strip()

    flags = header.get("flags", "real").lower()
    is_complex = "complex" in flags
    points = _header_int(header, "no. points", path)
    count = len(names)
    if count == 0:
        raise RawFileError(f"raw file {path} names no variables")

    if key == "binary":
        width = 2 if is_complex else 1
        size = points * count * width * 8
        chunk = data[position:position + size]
        if len(chunk) != size:
            raise RawFileError(
                f"raw file {path} is cut short: {len(chunk)} of {size} data bytes")
        values = np.frombuffer(chunk, dtype="<f8").reshape(points, count, width)
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"raw file {path} holds values that are not finite")
        if is_complex:
            table = values[..., 0] + 1j * values[..., 1]
        else:
            table = values[..., 0].copy()
        position += size
    else:
        table, position = _read_ascii(data, position, points, count, is_complex, path)

    plot = Plot(header.get("plotname", ""), is_complex)
    for index, name in enumerate(names):
        column = table[:, index]
        if is_complex and index == 0:
            column = column.real
        plot.vectors[name] = column
    return plot, position


def _read_ascii(data, position, points, count, is_complex, path):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = data[position:].decode("latin-1").split("\n")
    used = 0
    numbers = []
    for line in lines:
        used += len(line) + 1
        text = line.strip()
        if not text:
            if len(numbers) == points * count:
                break
            continue
        if len(numbers) == points * count:
            used -= len(line) + 1
            break
        fields = text.split()
        if len(numbers) % count == 0:
            if len(fields) != 2:
                raise RawFileError(f"raw file {path}: garbled point line '{text}'")
            fields = fields[1:]
        numbers.append(_parse_number(fields[0], is_complex, path))
    if len(numbers) != points * count:
        raise RawFileError(
            f"raw file {path} is cut short: {len(numbers)} of {points * count} values")
    table[:] = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"raw file {path} holds values that are not finite")
    return table, position + used


def _parse_number(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"raw file {path}: '{text}' is not a number") from None


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"raw file {path} has no valid '{key}' line") from None


def find_plot(plots, prefix, index=0):
    """The index-th plot whose name starts with prefix (case-insensitive)."""
    matches = [plot for plot in plots if plot.name.lower().startswith(prefix.lower())]
    if len(matches) <= index:
        raise RawFileError(f"no plot number {index + 1} named '{prefix}...' in the raw file")
    return matches[index]
