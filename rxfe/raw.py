import logging
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

logging.getLogger("spicelib").setLevel(logging.CRITICAL)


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
    spans = _plot_spans(data, path)
    if all(span["binary"] for span in spans):
        return [_binary_plot(data, span) for span in spans]
    expected = len(spans)

    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise RawFileError(f"raw file {path} cannot be read: {error}") from None
    if len(raw.plots) != expected:
        raise RawFileError(f"raw file {path} holds {expected} plots, but only "
                           f"{len(raw.plots)} could be read")

    plots = []
    for source in raw.plots:
        flags = source.get_raw_property("Flags").lower()
        plot = Plot(source.get_plot_name(), "complex" in flags)
        for index, name in enumerate(source.get_trace_names()):
            column = np.array(source.get_wave(name))
            # the scale of a complex plot is written as complex with a zero imaginary part
            if plot.complex and index == 0:
                column = column.real.copy()
            if not np.all(np.isfinite(column)):
                raise RawFileError(f"raw file {path} holds values of {name} that are not finite")
            plot.vectors[name.lower()] = column
        plots.append(plot)
    return plots


def _binary_plot(data, span):
    """A binary plot read straight from its span.

    spicelib reads a plot once per vector, which for the thousands of vectors
    of a noise run on an extracted cell takes gigabytes.
    """
    header, names = span["header"], span["names"]
    complex_plot = "complex" in header.get("flags", "").lower()
    dtype = np.dtype("<c16" if complex_plot else "<f8")
    count = span["points"] * len(names)
    values = np.frombuffer(data, dtype=dtype, count=count, offset=span["start"])
    values = values.reshape(span["points"], len(names))
    plot = Plot(header.get("plotname", ""), complex_plot)
    for index, name in enumerate(names):
        column = values[:, index].copy()
        if complex_plot and index == 0:
            column = column.real.copy()
        if not np.all(np.isfinite(column)):
            raise RawFileError(f"raw file {span['path']} holds values of {name} that are not finite")
        plot.vectors[name] = column
    return plot


def _plot_spans(data, path):
    """Walk the plots' byte spans and describe each.

    spicelib drops a plot cut inside its header, a tail of garbage and an
    ASCII value cut short without a word, so each span is checked here first.
    """
    spans = []
    position = 0
    count = 0
    while position < len(data):
        if not data.startswith(b"Title:", position):
            raise RawFileError(f"raw file {path}: no plot header at byte {position}")
        binary = data.find(b"\nBinary:\n", position)
        values = data.find(b"\nValues:\n", position)
        ends = [end for end in (binary, values) if end >= 0]
        if not ends:
            raise RawFileError(f"raw file {path} ends inside a header")
        marker = min(ends)
        header, names = _header_fields(data[position:marker], path)
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            # ngspice writes the plot's scale again when the deck names it
            raise RawFileError(f"raw file {path} holds {', '.join(repeated)} twice in plot "
                               f"{count + 1}: leave the scale out of the deck's write")
        points = _header_int(header, "no. points", path)
        variables = _header_int(header, "no. variables", path)
        width = 16 if "complex" in header.get("flags", "").lower() else 8

        if len(names) != variables:
            raise RawFileError(f"raw file {path} names {len(names)} of its {variables} "
                               f"variables in plot {count + 1}")
        start = marker + len(b"\nBinary:\n")
        spans.append({"header": header, "names": names, "points": points, "start": start,
                      "binary": marker == binary, "path": path})
        if marker == binary:
            position = start + points * variables * width
            if position > len(data):
                raise RawFileError(f"raw file {path} is cut short in plot {count + 1}")
        else:
            following = data.find(b"\nTitle:", start)
            stop = len(data) if following < 0 else following + 1
            section = data[start:stop]
            lines = [line for line in section.split(b"\n") if line.strip()]
            if len(lines) != points * variables or not section.endswith(b"\n"):
                raise RawFileError(f"raw file {path} is cut short in plot {count + 1}")
            position = stop
        count += 1
    if count == 0:
        raise RawFileError(f"raw file {path} holds no plot")
    return spans


def _header_fields(block, path):
    header = {}
    names = []
    for line in block.decode("latin-1").split("\n"):
        if line.startswith(("\t", " ")):
            fields = line.split()
            if len(fields) >= 2:
                names.append(fields[1].lower())
            continue
        key, separator, value = line.partition(":")
        if separator:
            header[key.strip().lower()] = value.strip()
    return header, names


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
