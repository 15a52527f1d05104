import re

import numpy as np

from rxfe.measure import MeasureError

# @m.PATH.msky130_fd_pr__nfet_01v8[vds], wrapped in v() by a transient write
DEVICE_VECTOR = re.compile(
    r"(?:v\()?@m\.(?P<path>.+)\.msky130_fd_pr__[np]fet_01v8\[(?P<quantity>vds|vdsat)\]\)?")


def margins(plot, start=None):
    """Smallest Vds less Vdsat of each device in a plot, from `start` on in a transient.

    ngspice gives both quantities of a PMOS with the NMOS sign, so one
    difference serves both types. An extracted finger may have its drain and
    source exchanged, and then reads a negative Vds with Vdsat taken in the
    reversed frame, so the magnitude of Vds is used.
    """
    found = {}
    for name, values in plot.vectors.items():
        match = DEVICE_VECTOR.fullmatch(name)
        if match:
            found.setdefault(match["path"], {})[match["quantity"]] = np.asarray(values, dtype=float)
    if not found:
        raise MeasureError(f"plot '{plot.name}' holds no device Vds or Vdsat")

    kept = slice(None)
    if start is not None:
        time = np.asarray(plot["time"])
        if time[-1] <= start:
            raise MeasureError(f"the record ends at {time[-1]:g} s, before {start:g} s")
        kept = time >= start

    result = {}
    for path, quantities in found.items():
        missing = {"vds", "vdsat"} - set(quantities)
        if missing:
            raise MeasureError(f"{path} has no {', '.join(sorted(missing))}")
        margin = np.abs(quantities["vds"][kept]) - quantities["vdsat"][kept]
        if margin.size == 0 or not np.all(np.isfinite(margin)):
            raise MeasureError(f"{path} has no finite margin in the window")
        result[path] = float(margin.min())
    return result


def smallest(device_margins):
    """The device with the smallest margin, and that margin."""
    if not device_margins:
        raise MeasureError("no devices")
    path = min(device_margins, key=device_margins.get)
    return path, device_margins[path]
