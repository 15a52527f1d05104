import math
from dataclasses import dataclass

import numpy as np

from rxfe.measure import MeasureError
from rxfe.spectrum import Spectrum, SpectrumError

CROSSED = "crossed"
NOT_REACHED = "not reached"
BELOW_SWEEP = "below the sweep"


def carrier_to_noise(time, output, wanted_hz, band, exclude, start, stop, guard=3,
                     minimum_bins=16, margin_db=10.0):
    """C/N0 in dB-Hz of the wanted tone in a coherent window of the output.

    C is the tone's mean square (half its peak squared) and N0 the one-sided
    noise density in V^2/Hz, averaged over the bins of band that lie more than
    guard bins from the wanted tone and from every frequency in exclude. The
    noise expected in the tone's own bin is taken off C, and a tone less than
    margin_db above it is refused as missing.
    """
    low, high = band
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))):
        raise MeasureError("the output record holds values that are not finite")
    exclude = [float(frequency) for frequency in exclude]
    if not all(math.isfinite(frequency) for frequency in exclude):
        raise MeasureError("a frequency to leave out is not finite")
    if not (math.isfinite(low) and math.isfinite(high)) or not 0 < low < high:
        raise MeasureError(f"noise band {low:g} to {high:g} Hz is not a band above 0 Hz")
    try:
        spectrum = Spectrum(time, output, start, stop)
        wanted = spectrum.bin(wanted_hz)
    except SpectrumError as error:
        raise MeasureError(f"no spectrum of the output: {error}") from None
    if high > spectrum.frequencies[-1]:
        raise MeasureError(f"noise band reaches {high:g} Hz, above half the sample rate "
                           f"{spectrum.frequencies[-1]:g} Hz")

    # per-bin density of the one-sided peak amplitudes
    resolution = 1 / spectrum.length
    bins = np.arange(spectrum.values.size)
    densities = np.abs(spectrum.values) ** 2 / 2 / resolution

    kept = (spectrum.frequencies >= low) & (spectrum.frequencies <= high)
    kept[[0, -1]] = False
    for frequency in [wanted_hz, *exclude]:
        kept &= np.abs(bins - frequency * spectrum.length) > guard
    if kept.sum() < minimum_bins:
        raise MeasureError(f"only {kept.sum()} noise bins are left between {low:g} and "
                           f"{high:g} Hz, fewer than {minimum_bins}")
    noise = float(np.mean(densities[kept]))
    in_bin = noise * resolution
    tone = densities[wanted] * resolution

    # a record with its noise sources left out still shows rounding in every bin
    if in_bin <= tone * 1e-15:
        raise MeasureError(f"the output holds no noise between {low:g} and {high:g} Hz "
                           f"above the rounding of the transform")
    if tone < in_bin * 10 ** (margin_db / 10):
        raise MeasureError(
            f"no wanted tone at {wanted_hz:g} Hz: its bin holds "
            f"{10 * math.log10(max(tone, 1e-300) / in_bin):.1f} dB over the noise of a bin, "
            f"less than {margin_db:g} dB")
    return 10 * math.log10((tone - in_bin) / noise)


@dataclass(frozen=True)
class Crossing:
    """Blocker power at which the C/N0 loss reaches level_db.

    blocker_dbm is None unless status is CROSSED.
    """
    level_db: float
    blocker_dbm: float | None
    status: str

    @property
    def reached(self):
        return self.status == CROSSED


def desense_points(blocker_dbm, loss_db, levels=(1.0, 3.0)):
    """Blocker power where the loss first reaches each level, one Crossing each.

    The loss is C/N0 without the blocker less C/N0 with it. A level is
    interpolated linearly between the sweep points around its first crossing.
    A sweep whose first point already lies above a level gives BELOW_SWEEP, and
    one that never reaches it NOT_REACHED, both with no power.
    """
    power = np.asarray(blocker_dbm, dtype=float)
    loss = np.asarray(loss_db, dtype=float)
    if power.ndim != 1 or power.shape != loss.shape:
        raise MeasureError(f"{power.size} blocker powers against {loss.size} losses")
    if power.size < 2:
        raise MeasureError("a sweep needs at least two blocker powers")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(loss))):
        raise MeasureError("the sweep holds a value that is not finite")
    if np.any(np.diff(power) <= 0):
        raise MeasureError("blocker powers must rise with no repeats")
    if not levels:
        raise MeasureError("no loss levels asked for")

    crossings = []
    for level in levels:
        if not math.isfinite(level):
            raise MeasureError(f"loss level {level!r} dB is not finite")
        reached = np.nonzero(loss >= level)[0]
        if reached.size == 0:
            crossings.append(Crossing(level, None, NOT_REACHED))
            continue
        index = int(reached[0])
        if index == 0:
            if loss[0] == level:
                crossings.append(Crossing(level, float(power[0]), CROSSED))
            else:
                crossings.append(Crossing(level, None, BELOW_SWEEP))
            continue
        before, after = loss[index - 1], loss[index]
        fraction = (level - before) / (after - before)
        value = power[index - 1] + fraction * (power[index] - power[index - 1])
        crossings.append(Crossing(level, float(value), CROSSED))
    return crossings
