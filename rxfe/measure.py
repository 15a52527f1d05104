import math
import sys

import numpy as np
from skrf.network import z2s

from rxfe.spectrum import Spectrum

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


class MeasureError(Exception):
    pass


def print_figures(label, figures):
    """Print name = value lines for signoff; 1 and nothing printed if any is not finite."""
    figures = list(figures)
    for name, value in figures:
        if not np.isfinite(value):
            print(f"error: {label}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def db20(ratio):
    if ratio <= 0:
        raise MeasureError(f"cannot take dB of {ratio:g}")
    return 20 * math.log10(ratio)


def dbm_from_peak(volts_peak, resistance=50.0):
    """Power in dBm of a sine of this peak voltage across a resistance."""
    watts = volts_peak ** 2 / (2 * resistance)
    if watts <= 0:
        raise MeasureError("no power at that frequency")
    return 10 * math.log10(watts * 1e3)


def available_dbm(emf_peak, resistance=50.0):
    return dbm_from_peak(emf_peak / 2, resistance)


# conversion gain

def conversion_gain_db(emf_peak, time, output, if_hz, start, stop):
    """Gain from the available voltage (half the source emf) to the output.

    emf_peak is the source amplitude as set in the deck. Read back from a
    20 ps record at 2.45 GHz, the emf comes out about 0.08 dB low.
    """
    if emf_peak <= 0:
        raise MeasureError("the RF source has no amplitude")
    return db20(Spectrum(time, output, start, stop).amplitude(if_hz) / (emf_peak / 2))


def check_source(time, emf, emf_peak, rf_hz, start, stop, tolerance_db=0.5):
    """Raise unless the recorded emf at rf_hz agrees with the deck's amplitude."""
    if not emf_peak > 0:
        raise MeasureError(f"the deck sets no amplitude at {rf_hz / 1e9:g} GHz")
    recorded = Spectrum(time, emf, start, stop).amplitude(rf_hz)
    if recorded <= 0 or abs(db20(recorded / emf_peak)) > tolerance_db:
        raise MeasureError(
            f"the record holds {recorded:g} V at {rf_hz / 1e9:g} GHz, but the deck sets "
            f"{emf_peak:g} V: the source was changed after the line that was read")


# two-tone intercept

def iip3_dbm(low_emf, high_emf, time, output, low_hz, high_hz, lo_hz, start, stop,
             resistance=50.0):
    """Input intercept of each IM3 side and the worse one, in available dBm.

    low_emf and high_emf are the tones' emf amplitudes as set in the deck.
    """
    low_input = low_emf / 2
    high_input = high_emf / 2
    if min(low_input, high_input) <= 0:
        raise MeasureError("a tone is missing from the source")

    out = Spectrum(time, output, start, stop)

    def translated(frequency):
        return abs(frequency - lo_hz)

    low_out = out.amplitude(translated(low_hz))
    high_out = out.amplitude(translated(high_hz))
    low_im3 = out.amplitude(translated(2 * low_hz - high_hz))
    high_im3 = out.amplitude(translated(2 * high_hz - low_hz))
    return intercept_sides(low_input, high_input, low_out, high_out, low_im3, high_im3,
                           resistance)


def intercept_sides(low_input, high_input, low_out, high_out, low_im3, high_im3,
                    resistance=50.0):
    """IIP3 from tone and IM3 amplitudes; each side against its nearer tone.

    For a third-order term the ratio of a tone to the IM3 product beside it is
    4 a1 / (3 a3 A1 A2) on either side, so the intercept amplitude squared is
    that ratio times A1 A2, whichever tone is larger.
    """
    if min(low_im3, high_im3) <= 0:
        raise MeasureError("an IM3 product is exactly zero")
    sides = {}
    for name, tone, im3 in (("low", low_out, low_im3), ("high", high_out, high_im3)):
        intercept_squared = tone / im3 * low_input * high_input
        sides[name] = 10 * math.log10(intercept_squared / (2 * resistance) * 1e3)
    sides["worst"] = min(sides["low"], sides["high"])
    return sides


# noise figure

def noise_figure_db(input_noise, celsius, source_ohms=50.0):
    """NF against a 290 K source from .noise's input-referred density in V/rtHz.

    The source resistor sits at the simulation temperature, so its own noise is
    taken out and the 290 K value put back.
    """
    kelvin = celsius + 273.15
    density = float(input_noise) ** 2
    own = 4 * BOLTZMANN * kelvin * source_ohms
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms
    factor = 1 + (density - own) / reference
    if factor < 1:
        raise MeasureError(
            f"input noise {input_noise:g} V/rtHz is below the source resistor's own")
    return 10 * math.log10(factor)


def friis(stages):
    """Cascade of (gain in dB, NF in dB, IIP3 in dBm) with available power gains.

    Returns the cascade's gain, NF and IIP3 in the same units.
    """
    if not stages:
        raise MeasureError("no stages")
    gain = 1.0
    factor = 1.0
    inverse_intercept = 0.0
    for index, (gain_db, nf_db, iip3) in enumerate(stages):
        stage_factor = 10 ** (nf_db / 10)
        factor += (stage_factor - 1) / gain if index else stage_factor - 1
        if iip3 is not None:
            inverse_intercept += gain / (10 ** (iip3 / 10))
        gain *= 10 ** (gain_db / 10)
    cascade_iip3 = -10 * math.log10(inverse_intercept) if inverse_intercept else None
    return 10 * math.log10(gain), 10 * math.log10(factor), cascade_iip3


# S-parameters and stability

def reflection(port_voltage, emf):
    """S11 at a port driven through its reference resistance."""
    return 2 * np.asarray(port_voltage) / np.asarray(emf) - 1


def two_port(first_run, second_run, ohms=50.0):
    """S-matrix from two runs, each (v1, v2, emf) with the other port terminated.

    The first run drives port 1 and the second port 2, each through the
    reference resistance. Returns s11, s12, s21, s22.
    """
    v1a, v2a, emf_a = (np.atleast_1d(np.asarray(x, dtype=complex)) for x in first_run)
    v1b, v2b, emf_b = (np.atleast_1d(np.asarray(x, dtype=complex)) for x in second_run)
    if not (np.all(np.abs(emf_a) > 0) and np.all(np.abs(emf_b) > 0)):
        raise MeasureError("a two-port run has no drive at its own port")
    voltages = np.stack([np.stack([v1a, v1b], -1), np.stack([v2a, v2b], -1)], -2)
    currents = np.stack([np.stack([(emf_a - v1a) / ohms, -v1b / ohms], -1),
                         np.stack([-v2a / ohms, (emf_b - v2b) / ohms], -1)], -2)
    if np.any(np.linalg.cond(currents) > 1e9):
        raise MeasureError("the port currents of the two runs are not independent, "
                           "so the two-port has no impedance matrix")
    try:
        matrix = z2s(voltages @ np.linalg.inv(currents), ohms)
    except np.linalg.LinAlgError:
        raise MeasureError("the two-port's impedance matrix cannot be converted") from None
    return matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]


# scikit-rf gives Rollet's K but not the Edwards-Sinsky mu
def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu of the source side."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


# settling

def settle_time(time, waves, finals, after, tolerance=0.01):
    """Time after `after` from which every wave stays within tolerance of its final value.

    Returns (seconds, late), late naming the waves still outside the tolerance
    at the end of the record. Where any is late, the time returned is the
    length of the record after `after`, a lower bound.
    """
    time = np.asarray(time)
    latest = after
    late = []
    for name, wave in waves.items():
        final = finals[name]
        if final == 0:
            raise MeasureError(f"{name} has a final value of zero")
        outside = np.abs(np.asarray(wave) - final) > tolerance * abs(final)
        if outside[-1]:
            late.append(name)
            latest = max(latest, time[-1])
            continue
        indices = np.nonzero(outside)[0]
        if indices.size:
            latest = max(latest, time[indices[-1] + 1])
    return latest - after, late


# follower class A

def class_a_ratio(time, currents, start, stop):
    """Smallest current over its mean within the window, worst of the named currents.

    Returns (ratio, name).
    """
    time = np.asarray(time)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("the window holds fewer than two points")
    worst = None
    for name, current in currents.items():
        current = np.asarray(current)[inside]
        mean = np.trapezoid(current, time[inside]) / (time[inside][-1] - time[inside][0])
        if mean <= 0:
            raise MeasureError(f"{name} carries no current")
        ratio = float(current.min() / mean)
        if worst is None or ratio < worst[0]:
            worst = (ratio, name)
    if worst is None:
        raise MeasureError("no currents given")
    return worst


# supply power

def average_power(time, pairs, start, stop):
    """Mean power delivered by supplies, each a (voltage, source current) pair.

    ngspice gives a source's current flowing into its positive node from the
    circuit, so a supply that delivers power shows a negative current.
    """
    time = np.asarray(time)
    if stop <= start or start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError("power window lies outside the record")
    grid = np.linspace(start, stop, 20001)
    total = 0.0
    for voltage, current in pairs:
        power = -np.interp(grid, time, np.asarray(voltage) * np.asarray(current))
        total += np.trapezoid(power, grid) / (stop - start)
    return total
