import math
from pathlib import Path

import numpy as np

from rxfe.measure import MeasureError

def interpolation_loss(frequency, step):
    """Power response of linear interpolation between samples spaced by step."""
    return np.sinc(np.asarray(frequency, dtype=float) * step) ** 4


def samples(density, step, count, seed, band_hz=0.0):
    """Gaussian samples whose piecewise-linear join has a one-sided density at band_hz.

    density is in V^2/Hz, step in seconds, and seed seeds a numpy Generator.
    A density of 0 gives zeros.
    """
    if not math.isfinite(density) or density < 0:
        raise MeasureError(f"noise density {density!r} V^2/Hz is negative or not finite")
    if not math.isfinite(step) or step <= 0:
        raise MeasureError(f"sample step {step!r} s is not positive")
    if int(count) != count or count <= 0:
        raise MeasureError(f"sample count {count!r} is not a positive whole number")
    if not math.isfinite(band_hz) or band_hz < 0 or band_hz >= 0.5 / step:
        raise MeasureError(
            f"band {band_hz!r} Hz lies outside 0 to half the sample rate of a {step:g} s step")

    # joined samples are triangles of transform step sinc^2(f step), so S(f) = 2 var step sinc^4(f step)
    variance = density / (2 * step * interpolation_loss(band_hz, step))
    generator = np.random.default_rng(seed)
    return generator.standard_normal(int(count)) * math.sqrt(variance)


def write_table_source(path, name, positive, negative, step, values, start=0.0):
    """Write A<name> between two nodes as an XSPICE filesource joining values linearly.

    The table goes beside the include file as <name>.table. ngspice searches a
    PWL's points from the start at every step, so a record of 100k points
    takes minutes as a PWL and about a second from a table.
    """
    values = np.asarray(values, dtype=float)
    for label, text in (("name", name), ("positive node", positive),
                        ("negative node", negative)):
        if not str(text) or any(character.isspace() for character in str(text)):
            raise MeasureError(f"source {label} '{text}' is empty or holds spaces")
    if not math.isfinite(step) or step <= 0:
        raise MeasureError(f"sample step {step!r} s is not positive")
    if not math.isfinite(start) or start < 0:
        raise MeasureError(f"start time {start!r} s is negative or not finite")
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("a table source needs a one-dimensional list of two values or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"values of source A{name} are not finite")

    path = Path(path)
    table = path.with_name(f"{name}.table")
    times = start + np.arange(values.size) * step
    table.write_text("".join(f"{time:.12g} {value:.9g}\n" for time, value in zip(times, values)))
    path.write_text(
        f"* seeded noise source A{name}, {values.size} points at {step:g} s in {table.name}, "
        f"written by rxfe.noise_source\n"
        f"A{name} %vd([{positive} {negative}]) {name}_table\n"
        f".model {name}_table filesource (file=\"{table.name}\" amploffset=[0] amplscale=[1] "
        f"timeoffset=0 timescale=1 timerelative=false amplstep=false)\n")
    return table


def density(time, values, low, high):
    """One-sided density in V^2/Hz of a record, averaged over the bins from low to high.

    The record is resampled on a uniform grid at its median step, as in
    rxfe.spectrum, and transformed whole with a rectangular window.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 16:
        raise MeasureError("time and values must be equal arrays of at least 16 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the record holds values that are not finite")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasureError("time must not run backwards")
    length = time[-1] - time[0]
    if length <= 0 or not np.any(steps > 0):
        raise MeasureError("the record spans no time")

    count = int(round(length / np.median(steps[steps > 0])))
    count += count % 2
    count = max(count, 64)
    grid = time[0] + np.arange(count) * (length / count)
    spectrum = np.fft.rfft(np.interp(grid, time, values))
    frequencies = np.arange(spectrum.size) / length
    nyquist = frequencies[-1]
    if not (math.isfinite(low) and math.isfinite(high)) or high < low:
        raise MeasureError(f"band {low:g} to {high:g} Hz is not a band")
    if low <= 0 or high >= nyquist:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the record's range, "
                           f"above 0 and below {nyquist:g} Hz")

    kept = (frequencies >= low) & (frequencies <= high)
    if not np.any(kept):
        raise MeasureError(f"band {low:g} to {high:g} Hz holds no bin of the "
                           f"{1 / length:g} Hz resolution")
    # mean square of a bin is 2 |X|^2 / N^2 one-sided, spread over 1 / length
    return float(np.mean(2 * np.abs(spectrum[kept]) ** 2 / count ** 2 * length))
