import math
from dataclasses import asdict, dataclass

import numpy as np

from rxfe.measure import BOLTZMANN, REFERENCE_KELVIN, MeasureError

SOURCE_OHMS = 50.0
LO_VK = 0.05

# an intercept this far above the drive means the stage adds no measurable IM3
LINEAR_VSAT = 100.0
OPEN_POLE_HZ = 100e9

# the mixer load falls faster than one pole above the IF
LOAD_ORDER = 2


def _positive(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be positive and finite, not {value!r}")


def intercept_amplitude(input_amplitude, fundamental, im3):
    """Input amplitude of the third-order intercept from one two-tone point.

    With two equal tones of amplitude A, a1 x + a3 x^3 puts a1 A in each tone
    and 3/4 a3 A^3 in each IM3 product, so the intercept A_ip3 meets
    A_ip3^2 = 4/3 a1/a3 = A^2 fundamental/im3.
    """
    _positive(input_amplitude=input_amplitude, fundamental=fundamental, im3=im3)
    return input_amplitude * math.sqrt(fundamental / im3)


def vsat_for_intercept(gain, intercept):
    """vsat of vsat tanh(gain x / vsat), whose input intercept is 2 vsat / gain."""
    _positive(gain=gain, intercept=intercept)
    return gain * intercept / 2


def small_signal_gain(gain, drive, intercept):
    """Gain at a vanishing input, from the gain of each of two tones of amplitude drive.

    a1 x + a3 x^3 gives each tone a1 (1 + 9/4 a3/a1 A^2), which is
    a1 (1 - 3 A^2 / A_ip3^2) for a compressive stage.
    """
    _positive(gain=gain, drive=drive, intercept=intercept)
    factor = 1 - 3 * (drive / intercept) ** 2
    if factor < 0.5:
        raise MeasureError(f"a drive of {drive:g} V against an intercept of {intercept:g} V "
                           "is too far into compression for a third-order correction")
    return gain / factor


def later_intercept(total, first, first_gain):
    """Intercept of a second stage at its own input, from the pair's and the first's.

    Third-order products of cascaded stages add in phase in the worst case, so
    1/total^2 = 1/first^2 + first_gain^2/second^2. Where the pair is no worse
    than the first stage alone, the second adds nothing measurable and None
    is returned.
    """
    _positive(total=total, first=first, first_gain=first_gain)
    excess = 1 / total ** 2 - 1 / first ** 2
    if excess <= 1e-3 / first ** 2:
        return None
    return first_gain / math.sqrt(excess)


def steering_fundamental(lo_amplitude, vk=LO_VK, points=4096):
    """Peak of the LO-frequency part of tanh(A sin(wt) / vk)."""
    _positive(lo_amplitude=lo_amplitude, vk=vk)
    phase = 2 * math.pi * np.arange(points) / points
    return float(2 * np.mean(np.tanh(lo_amplitude * np.sin(phase) / vk) * np.sin(phase)))


def pole_from_ratio(ratio, if_hz, sum_hz, order=LOAD_ORDER):
    """Corner of the low-pass of order identical poles that passes the sum frequency at ratio.

    An ideal multiplier puts equal amplitudes at the sum and the difference,
    so the ratio of the two at the follower gates is the load's own. None
    where the load takes nothing measurable off the sum frequency.
    """
    _positive(ratio=ratio, if_hz=if_hz, sum_hz=sum_hz)
    if sum_hz <= if_hz:
        raise MeasureError("the sum frequency must lie above the IF")
    if ratio >= 0.98:
        return None
    single = ratio ** (2 / order)
    squared = (sum_hz ** 2 * single - if_hz ** 2) / (1 - single)
    if squared <= 0:
        raise MeasureError(f"a sum-to-IF ratio of {ratio:g} is steeper than {order} poles")
    return math.sqrt(squared)


def pole_shape(frequency, pole, order=LOAD_ORDER):
    return (1 + (frequency / pole) ** 2) ** (-order / 2)


def bandpass_shape(frequency, f0, q):
    frequency = np.asarray(frequency, dtype=float)
    return 1 / np.sqrt(1 + q ** 2 * (frequency / f0 - f0 / frequency) ** 2)


def fit_bandpass(frequency, gain):
    """Centre, Q and peak gain of the second-order band-pass nearest in dB.

    A grid in f0 and Q, with the peak gain in closed form for each, so the fit
    needs no starting point. Returns (f0, q, peak, rms error in dB).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or frequency.size < 4:
        raise MeasureError("the band-pass fit needs at least four frequencies with a gain each")
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0) and np.all(frequency > 0)):
        raise MeasureError("the band-pass fit needs positive, finite gains and frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the band-pass fit needs rising frequencies")
    measured = 20 * np.log10(gain)
    best = None
    for f0 in np.linspace(frequency[0], frequency[-1], 281):
        for q in np.geomspace(0.1, 20, 241):
            shape = 20 * np.log10(bandpass_shape(frequency, f0, q))
            peak = np.mean(measured - shape)
            error = math.sqrt(np.mean((measured - shape - peak) ** 2))
            if best is None or error < best[3]:
                best = (float(f0), float(q), float(10 ** (peak / 20)), error)
    return best


def lna_noise_density(nf_db):
    """Excess noise of the LNA as a density at the model's input, the available voltage.

    The source's emf carries 4 k T0 R, so its available voltage carries k T0 R,
    and the LNA adds (F - 1) of that.
    """
    if not np.isfinite(nf_db) or nf_db < 0:
        raise MeasureError(f"a noise figure of {nf_db!r} dB is not a noise figure")
    return (10 ** (nf_db / 10) - 1) * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS


def output_noise_density(share, emf_gain):
    """Density at a stage's output that adds share to the noise factor, for that emf gain."""
    if not np.isfinite(share) or share < 0:
        raise MeasureError(f"a noise share of {share!r} is not a share")
    _positive(emf_gain=emf_gain)
    return share * 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * emf_gain ** 2


@dataclass
class Parameters:
    lna_gain: float
    lna_f0: float
    lna_q: float
    lna_vsat: float
    mix_gain: float
    mix_vsat: float
    lo_vk: float
    if_pole: float
    if_gain: float
    if_vsat: float

    def model_line(self, name):
        values = " ".join(f"{key}={value:.9g}" for key, value in asdict(self).items())
        return f".model {name} rx_frontend_model {values}"


@dataclass
class Noise:
    lna: float
    mix: float
    intermediate: float


@dataclass
class Blocks:
    """What the block benches measured, each at its own port.

    lna_gain is the LNA's gain from the available voltage to LNAOUT at the
    signal, lna_frequency and lna_response its response to fit the band-pass,
    lna_intercept its input intercept (available volts). mix_gain is the
    conversion gain from LNAOUT to the follower gates and mix_intercept its
    intercept at LNAOUT; if_gain is from the gates to the IF load and
    chain_intercept the mixer and IF buffer together at LNAOUT. lo_amplitude
    is the LO at the model's LO pin.
    """

    signal_hz: float
    lna_drive: float
    mix_drive: float
    lna_gain: float
    lna_frequency: list
    lna_response: list
    lna_intercept: float
    mix_gain: float
    sum_ratio: float
    sum_hz: float
    if_hz: float
    mix_intercept: float
    if_gain: float
    chain_intercept: float
    lo_amplitude: float
    lna_nf_db: float
    mix_share: float
    if_share: float


def fit(blocks, vk=LO_VK):
    """Model parameters and noise densities from the block benches."""
    _positive(lna_gain=blocks.lna_gain, mix_gain=blocks.mix_gain, if_gain=blocks.if_gain)
    f0, q, _, _ = fit_bandpass(blocks.lna_frequency, blocks.lna_response)
    shape = float(bandpass_shape(blocks.signal_hz, f0, q))
    lna_small = small_signal_gain(blocks.lna_gain, blocks.lna_drive, blocks.lna_intercept)
    lna_gain = lna_small / shape
    lna_vsat = vsat_for_intercept(lna_small, blocks.lna_intercept)

    mix_small = small_signal_gain(blocks.mix_gain, blocks.mix_drive, blocks.mix_intercept)
    mix_vsat = vsat_for_intercept(1.0, blocks.mix_intercept)
    pole = pole_from_ratio(blocks.sum_ratio, blocks.if_hz, blocks.sum_hz) or OPEN_POLE_HZ
    mix_gain = (2 * mix_small / steering_fundamental(blocks.lo_amplitude, vk)
                / pole_shape(blocks.if_hz, pole))

    if_intercept = later_intercept(blocks.chain_intercept, blocks.mix_intercept, mix_small)
    if_vsat = LINEAR_VSAT if if_intercept is None else vsat_for_intercept(1.0, if_intercept)
    if_gain = blocks.if_gain
    if if_intercept is not None:
        if_gain = small_signal_gain(if_gain, blocks.mix_drive * mix_small, if_intercept)

    parameters = Parameters(lna_gain, f0, q, lna_vsat, mix_gain, mix_vsat, vk, pole,
                            if_gain, if_vsat)

    # emf to each noise input, at the signal
    to_gates = lna_small * mix_small / 2
    to_output = to_gates * if_gain
    noise = Noise(lna_noise_density(blocks.lna_nf_db),
                  output_noise_density(blocks.mix_share, to_gates),
                  output_noise_density(blocks.if_share, to_output))
    return parameters, noise
